* dac_unit: cascoded 39.2 nA sink with two steering switches

.subckt dac_unit VSS IOUT IOUTB VBN VBC SW SWB
* W=4 L=20: sigma(I)/I near 0.9% by the kit's mismatch expression; W=3 leaves 1.04% at ss
XM1 mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=1 L=4: VGS near 0.54 V at 39 nA (tt), gm ro near 200
XM2 steer VBC mid VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=2 L=3 gate on mid, about 50 fF once mid rises: while VBN comes up at power-up, the source
* device pushes its drain's share of channel charge into mid, which has no other way out. On its
* own 3 fF mid rose 3 to 4 V above the supply; with this load it stays below it.
XCM VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering pair
* Minimum switches: 39 nA drops only millivolts, and small gates keep the driver load and the kick into steer low.
XM3 IOUT SW steer VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 IOUTB SWB steer VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_unit

.subckt dac_unit_ref VSS OUT VBN VBC
* source, cascode and mid load exactly as in dac_unit, no switch
XM1 mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 OUT VBC mid VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_unit_ref
