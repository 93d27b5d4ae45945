settle: code 0 to 255 at 2 us, 2 ns edges, into the stated load
.option reltol=1e-5
.include benches/harness.inc

* settled = 1 holds the data pins at code 255 from the start, for the final value's operating point
.param settled=0
.param dstart={settled ? vsup : dlow}
VD7 d7_s 0 pwl(0 {dstart} 2u {dstart} 2.002u {vsup})
VD6 d6_s 0 pwl(0 {dstart} 2u {dstart} 2.002u {vsup})
VD5 d5_s 0 pwl(0 {dstart} 2u {dstart} 2.002u {vsup})
VD4 d4_s 0 pwl(0 {dstart} 2u {dstart} 2.002u {vsup})
VD3 d3_s 0 pwl(0 {dstart} 2u {dstart} 2.002u {vsup})
VD2 d2_s 0 pwl(0 {dstart} 2u {dstart} 2.002u {vsup})
VD1 d1_s 0 pwl(0 {dstart} 2u {dstart} 2.002u {vsup})
VD0 d0_s 0 pwl(0 {dstart} 2u {dstart} 2.002u {vsup})

.include benches/production_trim.inc
.control
* final value: the trimmed part's operating point at code 255
alterparam settled = 1
reset
op
let vout_op = v(iout)
echo "$&vout_op" > settle_op.txt
echo "vout_255_op_v = $&vout_op"

* the step from code 0
alterparam settled = 0
reset
save v(iout)
tran 1n 12u 0 5n
wrdata settle.dat v(iout)
let vout_255 = v(iout)[length(v(iout)) - 1]
echo "vout_255_v = $&vout_255"
.endc
.end
