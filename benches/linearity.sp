linearity: code 0 and each bit alone, the output held on the stated load's line
.include benches/harness.inc

* Each point forces the output to its own code's place on the load line, 1.0 V - 50 kOhm x code x
* 10 uA / 255, and the code follows the forced voltage. The post sums code 0 and the eight bits
* into all 256 codes, and the model bench holds that sum to a 256-code sweep of the same part
* (the superposition row). A free 50 kOhm load sends Newton into cycles, so the post checks that
* every measured current puts the forced voltage within 25 mV of the true load line instead. At
* the compliance row's limit that moves a current by at most 0.025 LSB.

* code from the forced output; the trim search holds code 255
BD7 d7_s 0 V = {vsup}*(floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/128)-2*floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/256))
BD6 d6_s 0 V = {vsup}*(floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/64)-2*floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/128))
BD5 d5_s 0 V = {vsup}*(floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/32)-2*floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/64))
BD4 d4_s 0 V = {vsup}*(floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/16)-2*floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/32))
BD3 d3_s 0 V = {vsup}*(floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/8)-2*floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/16))
BD2 d2_s 0 V = {vsup}*(floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/4)-2*floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/8))
BD1 d1_s 0 V = {vsup}*(floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/2)-2*floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/4))
BD0 d0_s 0 V = {vsup}*(floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/1)-2*floor(({trimming}*255+(1-{trimming})*(1.0-v(load_s))/0.00196078431373+0.5)/2))

.include benches/production_trim.inc
.control
alterparam rload = 1m
reset
op
.endc
.include benches/guess_here.inc
.control
reset
.endc
.include benches/bit_points.inc
.end
