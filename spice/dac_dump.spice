* dac_dump: off-side cascode, driven from VBD by dac_servo, with its standing sink, pull-down and VBD's capacitors

.subckt dac_dump VSS IOUTBI IOUTB VBD VBN VBC SWB7 SWB6 SWB5 SWB4 SWB3 SWB2 SWB1 SWD7 SWD6 SWD5 SWD4

* dump cascode
* Native device, a source follower from VBD to IOUTBI. Its gate runs from about 0.17 V (ff, code 255,
* only the keepers' current) to 1.25 V (ss, code 0, 10 uA) with the source at the output's level;
* an nfet_01v8_lvt would need its gate above a 1.62 V supply at code 0. W=0.5 L=0.5: the shortest
* native bin, and W at 0.5 because the narrow-width rise of the threshold starts below it.
XMD IOUTB VBD IOUTBI VSS sky130_fd_pr__nfet_03v3_nvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* standing sink
* Five and a half unit sinks in one device (W of the unit's source, cascode and mid load, times
* 5.5): 230 to 260 nA, so with the array's keeper unit at least 0.25 uA leaves the off side at
* every code. It keeps MD's follower pole at code 255 near 600 kHz on the drawn IOUTBI track's
* 1.84 pF, well above the servo's crossover.
XK1 KMID VBN VSS VSS sky130_fd_pr__nfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
XK2 IOUTBI VBC KMID VSS sky130_fd_pr__nfet_01v8 w=5.5 l=4 ad=1.595 as=1.595 pd=11.58 ps=11.58
XKM VSS KMID VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=3 ad=3.19 as=3.19 pd=22.58 ps=22.58

* dominant pole on VBD
* 0.31 pF here and the feed-forward capacitors' 0.33 pF put the servo's crossover near 128 kHz at
* tt. Less than 0.65 pF in all left MD's follower pole at code 255 with the servo's mirror pole
* under 55 deg.
XCC VBD VSS sky130_fd_pr__cap_mim_m3_1 w=12.27 l=12.27

* feed-forward from the SWB lines of bits 7 to 1
* When a bit turns on, its SWB falls and moves VBD down about as far as the output falls, so MD
* follows the edge and the servo trims only the rest. Capacitance halves from bit to bit (165.5 fF
* to 5.15 fF for bit 2 in the kit's model, whose perimeter term makes each side fall by less than
* 1/sqrt(2)). Bit 1 is the 1 um MIM minimum, 2.65 fF against its share of 2.59 fF, and bit 0 has
* none. With bits 7 to 4 alone a major carry moved VBD as if 15 LSB had turned on, 46 mV at tt.
* The set is about half of VBD's 0.65 pF, so a full-scale step moves VBD by about 0.9 V at tt
* and 0.8 V at ss, against the 0.85 V and 0.93 V that the output's step and MD's VGS change
* between 10 uA and the sinks' 0.28 uA need. At 0.7 of these sizes, beside the servo's larger
* capacitor, VBD moved only 0.6 V at tt and the off side lay 300 mV above IOUT 0.5 us after 0 to
* 255.
XF7 VBD SWB7 sky130_fd_pr__cap_mim_m3_1 w=8.935 l=8.935
XF6 VBD SWB6 sky130_fd_pr__cap_mim_m3_1 w=6.26 l=6.26
XF5 VBD SWB5 sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38
XF4 VBD SWB4 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
XF3 VBD SWB3 sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11
XF2 VBD SWB2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XF1 VBD SWB1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* carry compensation
* On a code edge the falling lines come first (SWB of the bits that turn on, SW of those that turn
* off) and pull the off side down through the array's wiring just as the units that turn on leave
* it, and those units carry the dip into IOUT, 13.5 pV.s a millivolt on a major carry. SWD rises
* early on a bit that turns off and falls late on one that turns on, so these capacitors lift the
* off side over the dip and take the charge back after it. 0.16 fF a unit of weight: twice as much
* slowed SWD7 and read a carry error peak of 5.6 LSB at ff.
XC7 IOUTBI SWD7 sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04
XC6 IOUTBI SWD6 sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11
XC5 IOUTBI SWD5 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XC4 IOUTBI SWD4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* pull-down
* MD only sources current, so after a falling step the off side would come down on the sinks'
* 0.28 uA alone. This lvt follower conducts once VBD lies a threshold below IOUTBI. W=10 L=1
* gives it microamps with VBD 0.5 V below the off side. Note that at code 255 it also carries a
* standing current, 4 nA at tt but about 0.6 uA at ff (hot), which MD supplies from the IOUTB pin.
XPC VSS VBD IOUTBI IOUTBI sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends dac_dump
