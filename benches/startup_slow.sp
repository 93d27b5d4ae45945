startup_slow: supply ramped from 0 V in 1 ms at code 255, every node discharged at the start
.include benches/harness_from_zero.inc
.include benches/code_255.inc

.include benches/production_trim.inc
.control
op
let live = -i(vload)
echo "$&live" > live.txt

* No nodeset may reach this run: under uic ngspice starts every nodeset node at its guess.
alterparam ramping = 1
alterparam tramp = 1m
reset
set branches = ( xsu.msky130_fd_pr__pfet_01v8 xsi.msky130_fd_pr__nfet_01v8 xqp.msky130_fd_pr__pfet_01v8_lvt xrp.msky130_fd_pr__pfet_01v8_lvt xpc1.msky130_fd_pr__nfet_01v8 xpc2.msky130_fd_pr__pfet_01v8_lvt )
save i(vload) v(vdd_n) v(xdut.vbn) v(xdut.vbc) v(xdut.xbias.ngate) v(xdut.xbias.pgate)
save v(xdut.xarray.xbit7_0.mid) v(xdut.xarray.xbit7_0.steer) v(xdut.xarray.xbit7_127.mid)
save v(xdut.xarray.xbit7_127.steer) v(xdut.xarray.xbit0_0.mid) v(xdut.xarray.xbit0_0.steer)
save v(xdut.xarray.xref0.mid) v(xdut.xarray.xref31.mid)
foreach branch $branches
  save @m.xdut.xbias.{$branch}[id]
end
tran 100n 1.08m 0 1u uic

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

* start-up and pre-charge branches once the part runs
let total = 0 * time
foreach branch $branches
  let total = total + abs(@m.xdut.xbias.{$branch}[id])
end
let branch_na = total[length(total) - 1] * 1e9
echo "i_startup_na = $&branch_na"
.endc
.end
