* dac_servo: symmetrical OTA with slew boosts that holds the off side IOUTBI at the output's level through VBD

.subckt dac_servo VDD VSS IOUTBI IOUT VBD PGATE

* tail, about 40 nA
* Three W=1 L=8 in series from PGATE, whose W=2 L=8 devices carry 0.23 uA.
XT1 T1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 T2 PGATE T1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 TAIL PGATE T2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* W=5 L=5, 25 um2 a device for about 2.2 mV of offset at one sigma. The bodies go to VDD because
* on the tail the wells' capacitance made the tail lag every common-mode step of the output. Note
* that this leaves the tail only about 0.1 V at ss and code 0, where it drops to 25 nA.
XPA NA IOUTBI TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPB NB IOUT TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirrors
* Every mirror device is a self-cascode: a W=1 L=4 device under a W=4 L=1 one on the same gate.
* The upper device holds the lower one's drain about 80 mV up, which raises the output resistance
* at VBD tenfold. With single devices the gain was 40 dB and the off side moved 6 mV between
* codes 0 and 255 (VBD swings about 0.9 V); with these it is 59 dB and under 1 mV.
XNA NAM NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAC NA NA NAM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB NBM NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBC NB NB NBM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC NCM NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCC PD NA NCM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD PDM PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDC PD PD PDM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output, one copy of each diode
XPO POM PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOC VBD PD POM VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO NOM NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOC VBD NB NOM VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost references
* W=1 L=16 in series for a quarter of the tail (DS) and W=1 L=8 for half of it (US), the tail's
* device, so that the ratios hold at every corner. With US at a quarter too, the edge bench's
* operating point at code 127 converged to a false state (VBC at 1.43 V).
XDS1 DS1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS2 DS2 PGATE DS1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS3 DS3 PGATE DS2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS4 DS4 PGATE DS3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS5 DS5 PGATE DS4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS6 DN PGATE DS5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUS1 US1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUS2 US2 PGATE US1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUS3 US3 PGATE US2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUS4 US4 PGATE US3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUS5 US5 PGATE US4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUS6 UP PGATE US5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down boost
* XDC copies 0.75 of NA's current against the DS reference. Once IOUTBI lies far enough above IOUT
* that NA carries under a third of the tail, the rest flows into XDD, which XBI multiplies by 100
* straight into the off side and XBD by 25 into VBD. Near balance XDC takes all of it, so the
* boost has no part in the small-signal loop.
XDC DCM NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XDCC DN NA DCM VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDD DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI IOUTBI DN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBD VBD DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up boost
* XUC copies 0.6 of NA's current against US, so the excess from XUD starts once NA carries over
* 0.8 of the tail. The margin is wide on purpose: with the threshold at 1.33 times the balance
* current the boost leaked at ff and left the off side 10 mV high. XBU is L=1 for the same reason
* (L=0.5 leaked through its lower threshold), and XLU holds the boost to about 0.9 uA.
XUC UCM NA VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
XUCC UP NA UCM VSS sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18
XUD UP UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLU BU PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBU VBD UP BU VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dac_servo
