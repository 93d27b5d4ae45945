supply: supply current through codes 0, 1, 2, 4 .. 128, 127, 255, 3 us each
.include benches/harness.inc
VD7 d7_s 0 pwl(0 {dlow} 24u {dlow} 24.002u {vsup} 27u {vsup} 27.002u 0 30u 0 30.002u {vsup})
VD6 d6_s 0 pwl(0 {dlow} 21u {dlow} 21.002u {vsup} 24u {vsup} 24.002u 0 27u 0 27.002u {vsup})
VD5 d5_s 0 pwl(0 {dlow} 18u {dlow} 18.002u {vsup} 21u {vsup} 21.002u 0 27u 0 27.002u {vsup})
VD4 d4_s 0 pwl(0 {dlow} 15u {dlow} 15.002u {vsup} 18u {vsup} 18.002u 0 27u 0 27.002u {vsup})
VD3 d3_s 0 pwl(0 {dlow} 12u {dlow} 12.002u {vsup} 15u {vsup} 15.002u 0 27u 0 27.002u {vsup})
VD2 d2_s 0 pwl(0 {dlow} 9u {dlow} 9.002u {vsup} 12u {vsup} 12.002u 0 27u 0 27.002u {vsup})
VD1 d1_s 0 pwl(0 {dlow} 6u {dlow} 6.002u {vsup} 9u {vsup} 9.002u 0 27u 0 27.002u {vsup})
VD0 d0_s 0 pwl(0 {dlow} 3u {dlow} 3.002u {vsup} 6u {vsup} 6.002u 0 27u 0 27.002u {vsup})

.include benches/production_trim.inc
.control
save i(vsup)
tran 2n 33u 0 10n
let idd = -i(vsup)
wrdata supply.dat idd
.endc
.end
