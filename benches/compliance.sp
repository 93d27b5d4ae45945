compliance: output current at code 255 with the output held from 0.5 V to 1.0 V
.include benches/harness.inc
VD7 d7_s 0 {vsup}
VD6 d6_s 0 {vsup}
VD5 d5_s 0 {vsup}
VD4 d4_s 0 {vsup}
VD3 d3_s 0 {vsup}
VD2 d2_s 0 {vsup}
VD1 d1_s 0 {vsup}
VD0 d0_s 0 {vsup}

.include benches/production_trim.inc
.control
op
let vout_255 = v(iout)
echo "vout_255_v = $&vout_255"

* the load resistor shrinks to a short, so Vload holds the output
alterparam rload = 1m
reset
dc Vload 0.5 1.0 0.01
let iout_a = -i(vload)
wrdata compliance.dat iout_a
.endc
.end
