function: whole circuit in transients, code 255 at trim code 16, then the production-trimmed part
* through codes 0, 255, 128, 127, 64, 63, 1, 170, 85 from 2 us, 3 us each, 2 ns edges
.option reltol=1e-5
.include benches/harness.inc
VD7 d7_s 0 pwl(0 {vsup} 2u {vsup} 2.002u 0 5u 0 5.002u {vsup} 11u {vsup} 11.002u 0 23u 0 23.002u {vsup} 26u {vsup} 26.002u 0)
VD6 d6_s 0 pwl(0 {vsup} 2u {vsup} 2.002u 0 5u 0 5.002u {vsup} 8u {vsup} 8.002u 0 11u 0 11.002u {vsup} 17u {vsup} 17.002u 0 26u 0 26.002u {vsup})
VD5 d5_s 0 pwl(0 {vsup} 2u {vsup} 2.002u 0 5u 0 5.002u {vsup} 8u {vsup} 8.002u 0 11u 0 11.002u {vsup} 14u {vsup} 14.002u 0 17u 0 17.002u {vsup} 20u {vsup} 20.002u 0 23u 0 23.002u {vsup} 26u {vsup} 26.002u 0)
VD4 d4_s 0 pwl(0 {vsup} 2u {vsup} 2.002u 0 5u 0 5.002u {vsup} 8u {vsup} 8.002u 0 11u 0 11.002u {vsup} 14u {vsup} 14.002u 0 17u 0 17.002u {vsup} 20u {vsup} 20.002u 0 26u 0 26.002u {vsup})
VD3 d3_s 0 pwl(0 {vsup} 2u {vsup} 2.002u 0 5u 0 5.002u {vsup} 8u {vsup} 8.002u 0 11u 0 11.002u {vsup} 14u {vsup} 14.002u 0 17u 0 17.002u {vsup} 20u {vsup} 20.002u 0 23u 0 23.002u {vsup} 26u {vsup} 26.002u 0)
VD2 d2_s 0 pwl(0 {vsup} 2u {vsup} 2.002u 0 5u 0 5.002u {vsup} 8u {vsup} 8.002u 0 11u 0 11.002u {vsup} 14u {vsup} 14.002u 0 17u 0 17.002u {vsup} 20u {vsup} 20.002u 0 26u 0 26.002u {vsup})
VD1 d1_s 0 pwl(0 {vsup} 2u {vsup} 2.002u 0 5u 0 5.002u {vsup} 8u {vsup} 8.002u 0 11u 0 11.002u {vsup} 14u {vsup} 14.002u 0 17u 0 17.002u {vsup} 20u {vsup} 20.002u 0 23u 0 23.002u {vsup} 26u {vsup} 26.002u 0)
VD0 d0_s 0 pwl(0 {vsup} 2u {vsup} 2.002u 0 5u 0 5.002u {vsup} 8u {vsup} 8.002u 0 11u 0 11.002u {vsup} 14u {vsup} 14.002u 0 17u 0 17.002u {vsup} 23u {vsup} 23.002u 0 26u 0 26.002u {vsup})

.include benches/production_trim.inc
.control
* full scale at the mid trim code, settled from its operating point
alterparam tcode = 16
reset
save i(vload)
tran 1n 2u 0 20n
let iout_a = -i(vload)
wrdata function_fs.dat iout_a

* the shipped part, trimmed before power-up as the tester leaves it
alterparam tcode = $trim_best
reset
save i(vload)
tran 1n 29u 0 20n
let iout_a = -i(vload)
wrdata function.dat iout_a
.endc
.end
