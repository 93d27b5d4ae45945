array_dnl: the array alone, code 0 and each bit alone with the output held on the stated load's line

.options reltol=1e-5 klu
.param lsb_volts=0.00196078431373

Vsup vdd_n 0 {vdd}

* reference current as the cascoded PMOS mirror delivers it
* The 50 MOhm stands for the mirror's output resistance. The source is trimmed by that resistor's
* current at VBN = 0.53 V, so the replica gets 1.255 uA there and the full scale is 10.0 uA.
Iref vdd_n vbn {1.255u - (vdd - 0.53) / 50Meg}
Rmirror vdd_n vbn 50Meg

* cascode gate as dac_bias makes it, through its diode stack
.include benches/array_bias.inc
BVBC vbc_s 0 V = v(vbn) + {vbc_over_vbn}
Rvbc vbc_s vbc 200k

* switch lines from the code that the forced output stands for
BSW7 sw7_s 0 V = {vdd}*(floor(((1.0-v(iout))/{lsb_volts}+0.5)/128)-2*floor(((1.0-v(iout))/{lsb_volts}+0.5)/256))
BSW6 sw6_s 0 V = {vdd}*(floor(((1.0-v(iout))/{lsb_volts}+0.5)/64)-2*floor(((1.0-v(iout))/{lsb_volts}+0.5)/128))
BSW5 sw5_s 0 V = {vdd}*(floor(((1.0-v(iout))/{lsb_volts}+0.5)/32)-2*floor(((1.0-v(iout))/{lsb_volts}+0.5)/64))
BSW4 sw4_s 0 V = {vdd}*(floor(((1.0-v(iout))/{lsb_volts}+0.5)/16)-2*floor(((1.0-v(iout))/{lsb_volts}+0.5)/32))
BSW3 sw3_s 0 V = {vdd}*(floor(((1.0-v(iout))/{lsb_volts}+0.5)/8)-2*floor(((1.0-v(iout))/{lsb_volts}+0.5)/16))
BSW2 sw2_s 0 V = {vdd}*(floor(((1.0-v(iout))/{lsb_volts}+0.5)/4)-2*floor(((1.0-v(iout))/{lsb_volts}+0.5)/8))
BSW1 sw1_s 0 V = {vdd}*(floor(((1.0-v(iout))/{lsb_volts}+0.5)/2)-2*floor(((1.0-v(iout))/{lsb_volts}+0.5)/4))
BSW0 sw0_s 0 V = {vdd}*(floor(((1.0-v(iout))/{lsb_volts}+0.5)/1)-2*floor(((1.0-v(iout))/{lsb_volts}+0.5)/2))
BSWB7 swb7_s 0 V = {vdd}-v(sw7_s)
BSWB6 swb6_s 0 V = {vdd}-v(sw6_s)
BSWB5 swb5_s 0 V = {vdd}-v(sw5_s)
BSWB4 swb4_s 0 V = {vdd}-v(sw4_s)
BSWB3 swb3_s 0 V = {vdd}-v(sw3_s)
BSWB2 swb2_s 0 V = {vdd}-v(sw2_s)
BSWB1 swb1_s 0 V = {vdd}-v(sw1_s)
BSWB0 swb0_s 0 V = {vdd}-v(sw0_s)

* the driver's output resistance, about 1 kOhm
RSW7 sw7_s sw7 1k
RSW6 sw6_s sw6 1k
RSW5 sw5_s sw5 1k
RSW4 sw4_s sw4 1k
RSW3 sw3_s sw3 1k
RSW2 sw2_s sw2 1k
RSW1 sw1_s sw1 1k
RSW0 sw0_s sw0 1k
RSWB7 swb7_s swb7 1k
RSWB6 swb6_s swb6 1k
RSWB5 swb5_s swb5 1k
RSWB4 swb4_s swb4 1k
RSWB3 swb3_s swb3 1k
RSWB2 swb2_s swb2 1k
RSWB1 swb1_s swb1 1k
RSWB0 swb0_s swb0 1k

Xdut 0 iout vdd_n vbn vbc sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0 dac_array

* output held at 1.0 V - 50 kOhm x code x 10 uA / 255; IOUTB returns to the supply
* The post sums code 0 and the eight bits into all 256 codes, as the macro's linearity bench does.
Vload iout 0 1.0

.nodeset v(vbn)=0.53 v(vbc)=0.92
.control
set num_threads=1
.endc
.include benches/bit_points.inc
.end
