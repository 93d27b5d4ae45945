* dac_servo: five-transistor OTA with slew boosts that holds the off side IOUTBI at the output's level through VBD

.subckt dac_servo VDD VSS IOUTBI IOUT VBD PGATE

* tail, about 77 nA
* Three W=2 L=8 in series from PGATE, whose W=2 L=8 devices carry 0.23 uA.
XT1 T1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 T2 PGATE T1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 TAIL PGATE T2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* W=16 L=8, 128 um2 a device, because the pair's mismatch reaches the input almost 1:1. Each
* device is a self-cascode with a W=32 L=1 device on the same gate, which holds the lower drain
* still as VBD swings and gives the pair's side of VBD the same high resistance as the mirror's.
* With plain W=5 L=5 devices the DC gain was 48 dB and the off side moved 4.7 mV between codes 0
* and 255. The bodies stay on VDD because wells on the tail made it lag the output's steps.
XPA PAM IOUTBI TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPAC VBD IOUTBI PAM VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPB PBM IOUT TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPBC NB IOUT PBM VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror
* The diode sits on the IOUT side, so VBD falls as IOUTBI rises. Each side is two W=1 L=16 devices
* in series (the models stop at L=20) under a W=4 L=0.5 device on the same gate. At L=32 they run
* in moderate inversion, so their mismatch reaches the input at about 0.75 of its size against
* 0.9 for the pair. NB's gate area sets the mirror pole, which sits only a few times above the
* crossover, so the boost copies below are narrow and the mirror is not made longer or wider.
XNB1 NB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 NBM NB NB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBC NB NB NBM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO1 NO1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 NOM NB NO1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOC VBD NB NOM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBD's extra capacitance
* 0.22 pF on top of dac_dump's 0.43 pF puts the crossover near 117 kHz at tt. With 0.07 pF it
* was 143 kHz, and MD's follower pole at code 255 with the mirror pole left 54.3 deg.
XCV VBD VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* pull-down boost
* XDC copies 0.42 of NB's current against the XDR reference (five W=1 L=8, about 23 nA). Once
* IOUTBI lies far enough above IOUT that NB carries over 0.7 of the tail, the excess flows into
* XDP. XDM hands it to XDD, which XBI multiplies by 100 straight into the off side and XBD by 25
* into VBD. Near balance XDR wins and DP sits at VDD, so the boost has no part in the small-signal
* loop.
XDR1 DR1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR2 DR2 PGATE DR1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR3 DR3 PGATE DR2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR4 DR4 PGATE DR3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR5 DP PGATE DR4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC1 DC1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2 DCM NB DC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDCC DP NB DCM VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDP DP DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDM DN DP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDD DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI IOUTBI DN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBD VBD DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up boost
* XUC is the same copy against the XUR reference (four W=0.42 L=16, about 6 nA), so the excess
* into XUN starts once NB carries under 0.2 of the tail. The margin is wide on purpose: a boost
* that fires near balance leaks into VBD and shows up as offset at ff. XUM turns the excess into
* XUD's current, XBU copies it into VBD and XLU holds the boost to about 0.9 uA.
XUR1 UR1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUR2 UR2 PGATE UR1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUR3 UR3 PGATE UR2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUR4 UN PGATE UR3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUC1 UC1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUC2 UCM NB UC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUCC UN NB UCM VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XUN UN UN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUM UP UN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUD UP UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLU BU PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBU VBD UP BU VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dac_servo
