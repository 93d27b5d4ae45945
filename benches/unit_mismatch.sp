unit_mismatch: one LSB unit of dac_array at code 1, IOUT held at 0.75 V

Xdut 0 IOUT IOUTB VBN VBC SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 SWB7 SWB6 SWB5 SWB4 SWB3 SWB2 SWB1 SWB0 dac_array

* The replica takes the reference current and VBC sits above VBN as dac_bias puts it.
.include benches/array_bias.inc
Iref 0 VBN 1.255u
Bvbc VBC 0 V = V(VBN) + {vbc_over_vbn}

Vout IOUT 0 0.75
Voutb IOUTB 0 {vdd}

* code 1
Vsw7 SW7 0 0
Vsw6 SW6 0 0
Vsw5 SW5 0 0
Vsw4 SW4 0 0
Vsw3 SW3 0 0
Vsw2 SW2 0 0
Vsw1 SW1 0 0
Vsw0 SW0 0 {vdd}
Vswb7 SWB7 0 {vdd}
Vswb6 SWB6 0 {vdd}
Vswb5 SWB5 0 {vdd}
Vswb4 SWB4 0 {vdd}
Vswb3 SWB3 0 {vdd}
Vswb2 SWB2 0 {vdd}
Vswb1 SWB1 0 {vdd}
Vswb0 SWB0 0 0

.control
op
let unit = -i(vout) * 1e9
echo "i_unit_na = $&unit"
.endc
.end
