linearity: DC transfer over all 256 codes into the stated load
.include benches/harness.inc

* code source and its bits; the trim search holds code 255
Vcode code 0 {trimming ? 255 : 0}
BD7 d7_s 0 V = {vsup}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
BD6 d6_s 0 V = {vsup}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
BD5 d5_s 0 V = {vsup}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
BD4 d4_s 0 V = {vsup}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
BD3 d3_s 0 V = {vsup}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
BD2 d2_s 0 V = {vsup}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
BD1 d1_s 0 V = {vsup}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
BD0 d0_s 0 V = {vsup}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))

.include benches/production_trim.inc
.control
dc Vcode 0 255 1
let iout_a = -i(vload)
wrdata linearity.dat iout_a
.endc
.end
