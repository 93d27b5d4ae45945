* dac_servo: symmetrical OTA, lvt PMOS pair, gain 3, that drives the dump cascode's gate VBD until
* the off side IOUTBI sits at the output's level

.subckt dac_servo VDD VSS IOUTBI IOUT VBD PGATE

* tail: two W=1 L=8 in series from the bias block's PGATE (its W=2 L=8 mirror devices carry
* 0.23 uA), about 57 nA
XT1 T1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 TAIL PGATE T1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF on the tail: before the supply is up, the load pulls IOUT towards 1 V and the pair's gate
* and body capacitance carried it into the tail, 0.27 V above a 19 mV supply at tt (ramp from 0 V)
XCT TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* pair with bodies on the tail: inputs run from 0.1 to 1 V; W=2 L=1 in weak inversion
XPA NA IOUTBI TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB NB IOUT TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS diodes, L=4 for matching with the output copies
XNA NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NA's current turned round through a PMOS diode
XNC PD NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output: three copies of the unit device each side, not one W=3 device, so that each side's copy
* matches its diode; the W=3 version left a 60 mV systematic offset from the narrow-width effect
XPO1 VBD PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO2 VBD PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO3 VBD PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1 VBD NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 VBD NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO3 VBD NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_servo
