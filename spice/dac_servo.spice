* dac_servo: five-transistor OTA that holds the off side IOUTBI at the output's level through VBD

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
* crossover, so the mirror is not made longer or wider.
XNB1 NB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 NBM NB NB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBC NB NB NBM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO1 NO1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 NOM NB NO1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOC VBD NB NOM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate capacitors on the mirror's inner nodes
* At power-up both series devices are off while NB comes up, and the inner nodes had no way out
* for their charge: 1.02 V above the supply at tt just after the 10 us ramp.
XCB VSS NB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCO VSS NO1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dac_servo
