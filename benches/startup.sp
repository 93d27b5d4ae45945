startup: supply ramped from 0 V in 10 us at code 255, every node discharged at the start
.include benches/harness.inc
.include benches/code_255.inc

.include benches/production_trim.inc
.control
* the same trimmed part's live current at this supply and temperature
op
let live = -i(vload)
echo "$&live" > live.txt
let live_ua = live * 1e6
echo "i_live_ua = $&live_ua"

alterparam ramping = 1
reset
save i(vload) v(xdut.vbn)
tran 20n 80u 0 100n uic
let iout_a = -i(vload)
let vbn = v(xdut.vbn)
wrdata startup.dat iout_a vbn
.endc
.end
