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
save i(vload) v(vdd_n) v(xdut.vbn) v(xdut.vbc) v(xdut.xbias.ngate) v(xdut.xbias.pgate)
save v(xdut.xarray.xbit7_0.mid) v(xdut.xarray.xbit7_0.steer) v(xdut.xarray.xbit7_127.mid)
save v(xdut.xarray.xbit7_127.steer) v(xdut.xarray.xbit0_0.mid) v(xdut.xarray.xbit0_0.steer)
save v(xdut.xarray.xref0.mid) v(xdut.xarray.xref31.mid)
tran 20n 80u 0 100n uic

* output and bias lines
let iout_a = -i(vload)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
let ngate = v(xdut.xbias.ngate)
let pgate_drop = v(vdd_n) - v(xdut.xbias.pgate)
wrdata startup.dat iout_a vbn vbc ngate pgate_drop

* supply first, then the units' inner nodes
let vdd = v(vdd_n)
let mid7_0 = v(xdut.xarray.xbit7_0.mid)
let steer7_0 = v(xdut.xarray.xbit7_0.steer)
let mid7_127 = v(xdut.xarray.xbit7_127.mid)
let steer7_127 = v(xdut.xarray.xbit7_127.steer)
let mid0 = v(xdut.xarray.xbit0_0.mid)
let steer0 = v(xdut.xarray.xbit0_0.steer)
let mid_ref0 = v(xdut.xarray.xref0.mid)
let mid_ref31 = v(xdut.xarray.xref31.mid)
wrdata startup_inner.dat vdd mid7_0 steer7_0 mid7_127 steer7_127 mid0 steer0 mid_ref0 mid_ref31
.endc
.end
