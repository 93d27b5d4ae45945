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
* every node, so the post can judge every inner node of the array under either view of it
save all
foreach branch $branches
  save @m.xdut.xbias.{$branch}[id]
end
tran 100n 1.08m 0 1u uic

* output and bias lines
let iout_a = -i(vload)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
let ngate = v(xdut.xbias.ngate)
let pgate_drop = v(vdd_n) - v(xdut.pgate)
wrdata startup.dat iout_a vbn vbc ngate pgate_drop

set filetype=binary
write startup_nodes.raw

* start-up and pre-charge branches once the part runs
let total = 0 * time
foreach branch $branches
  let total = total + abs(@m.xdut.xbias.{$branch}[id])
end
let branch_na = total[length(total) - 1] * 1e9
echo "i_startup_na = $&branch_na"
.endc
.end
