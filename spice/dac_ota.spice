* dac_ota: two-stage Miller OTA, lvt PMOS input pair, NMOS second stage

.subckt dac_ota VDD VSS INP INN OUT IB

* bias mirror
* Every ratio is made of repeated W=2 L=2 units (0.125 uA, gm/ID 15, Vdsat 86 mV at tt).
* Scaling W instead fails: W=8 against a W=4 diode gave 1.46 times the current, not 2.
XPB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 0.5 uA
XPT0 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage source, 0.625 uA
XPL0 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL1 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL2 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL3 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL4 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, W=16 L=2: gm/ID 19 at 0.25 uA, offset sigma 2.4 mV
* Bulk on VDD: the body effect lifts TAIL and keeps the pair saturated at ff, 70 C.
XP1 X INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2 Y INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load, W=1 L=4 units: gm/ID 19 at 0.125 uA, long L for gain
XN3_0 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3_1 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4_0 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4_1 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, the load's unit at the load's density, so X sits at its VGS
XN6_0 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6_1 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6_2 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6_3 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6_4 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation, 0.88 pF
* The 100 kOhm nulling resistor is above 1/gm6 (82 kOhm at tt), so the zero stays in the
* left half plane. At ff with res low the two meet and the zero goes to infinity.
XRZ0 X Z1 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16
XRZ1 Z1 Z2 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16
XRZ2 Z2 Z3 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16
XRZ3 Z3 Z4 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16
XCC Z4 OUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21

.ends dac_ota
