* dac_cancel: dummy switches on IOUT that take back the switches' charge

.subckt dac_cancel VSS IOUT SWD7 SWD6 SWD5 SWD4 SWD3 SWD2 SWD1 SWD0 SWB7 SWB6 SWB5 SWB4 SWB3
* A unit's switch XM3 moves its channel and overlap charge through IOUT on each edge of SW; a
* dummy of the same size with drain and source on IOUT moves the same charge the other way. The
* dummies sit here at the array's IOUT pin, not in the units: the units' SWB line could not time
* them, because it rises one NOR delay after SW falls.

* dummies on SWD, whose edges come over the part of SW's edge where the switch's channel forms or
* vanishes
XD7 IOUT SWD7 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=116
XD6 IOUT SWD6 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=58
XD5 IOUT SWD5 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=29
XD4 IOUT SWD4 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XD3 IOUT SWD3 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
XD2 IOUT SWD2 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XD1 IOUT SWD1 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XD0 IOUT SWD0 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* about one dummy in ten on SWB
* The switch's gate-drain overlap follows SW's whole edge, ahead of SWD, and near code 0 (output
* near 1 V) it is all the switch moves. These dummies let go before SW rises and take their charge
* back one NOR delay after SW falls: 0 to 255 at ss read 1.1 LSB the wrong way without them. With
* one in four the carry read 7 LSB at ff, where the channel is largest.
XB7 IOUT SWB7 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
XB6 IOUT SWB6 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
XB5 IOUT SWB5 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
XB4 IOUT SWB4 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3 IOUT SWB3 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* padding to 128 gates a line on VSS, so that every SWD edge is bit 7's
XL7 VSS SWD7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
XL6 VSS SWD6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=70
XL5 VSS SWD5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=99
XL4 VSS SWD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=113
XL3 VSS SWD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=121
XL2 VSS SWD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=124
XL1 VSS SWD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=126
XL0 VSS SWD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=127
.ends dac_cancel
