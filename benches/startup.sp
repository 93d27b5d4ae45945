startup: supply ramped from 0 V in 10 us at code 255, every node discharged at the start
.include benches/harness_from_zero.inc
.include benches/code_255.inc

.include benches/production_trim.inc
.control
* the same trimmed part's live current at this supply and temperature
op
let live = -i(vload)
echo "$&live" > live.txt
let live_ua = live * 1e6
echo "i_live_ua = $&live_ua"

* No nodeset may reach this run: under uic ngspice starts every nodeset node at its guess.
alterparam ramping = 1
reset
* every node, so the post can judge every inner node of the array under either view of it
save all
tran 20n 80u 0 100n uic

* output and bias lines
let iout_a = -i(vload)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
let ngate = v(xdut.xbias.ngate)
let pgate_drop = v(vdd_n) - v(xdut.pgate)
wrdata startup.dat iout_a vbn vbc ngate pgate_drop

set filetype=binary
write startup_nodes.raw
.endc
.end
