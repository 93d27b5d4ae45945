* dac_dump: off-side cascode, driven from VBD by dac_servo, with its keepers, pull-down and VBD's capacitors

.subckt dac_dump VSS IOUTBI IOUTB VBD VBN VBC SWB7 SWB6 SWB5 SWB4

* dump cascode
* Native device, a source follower from VBD to IOUTBI. Its gate runs from about 0.17 V (ff, code 255,
* only the keepers' current) to 1.25 V (ss, code 0, 10 uA) with the source at the output's level;
* an nfet_01v8_lvt would need its gate above a 1.62 V supply at code 0. W=0.5 L=0.5: the shortest
* native bin, and W at 0.5 because the narrow-width rise of the threshold starts below it.
XMD IOUTB VBD IOUTBI VSS sky130_fd_pr__nfet_03v3_nvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* keeper: three unit sinks in one device (W and L of the unit's source, cascode and mid load, times
* three), with the array's keeper unit four units, about 157 nA always on the off side. At code 255
* only the keepers' current runs through MD; with one unit MD's gate had to sit at 0 V at ff.
XK1 KMID VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XK2 IOUTBI VBC KMID VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XKM VSS KMID VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dominant pole on VBD: 0.2 pF here and the feed-forward capacitors' 0.21 pF. With twice this
* (0.39 pF here, 0.32 pF of feed-forward) the servo's 85 nA slewed VBD at about 0.1 V/us and the
* off side lay 12 mV off at tt 4 us after 0 to 255 (4 mV now); code steps come through the
* feed-forward below
XCC VBD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feed-forward from the four high bits' SWB lines: when a bit turns on, its SWB falls and moves VBD
* down about as far as the output falls, so MD follows the edge and the servo trims only the rest.
* Sizes fall with the bit's weight. Against XCC, bits 7 to 4 together move VBD by about half the
* supply, 0.79 V at ss and 0.97 V at ff, against the 0.85 V that the output's step for 240 units
* and MD's VGS change between 10 uA and the keepers' 157 nA need.
XF7 VBD SWB7 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XF6 VBD SWB6 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XF5 VBD SWB5 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75
XF4 VBD SWB4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

* pull-down: MD only sources current, so when VBD falls the off side came down only on the keepers'
* 157 nA, 1.84 pF of the drawn IOUTBI track, 0.4 V in 4 us at ss. This pfet follower conducts
* once VBD lies a threshold below IOUTBI: 0.96 to 2.4 uA (ss to ff, 27 C) with VBD 0.8 V below the off
* side after a falling step. lvt because the pfet_01v8 gave only 0.12 uA there at ff. W=1 L=2 keeps
* its standing current at code 255, where VBD sits 0.34 V below the off side at ff, to about
* 45 nA (the device alone at those voltages), which MD supplies from the IOUTB pin.
XPC VSS VBD IOUTBI IOUTBI sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_dump
