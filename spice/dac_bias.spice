* dac_bias: beta multiplier, cascode gate voltages and VBN pre-charge

.subckt dac_bias VDD VSS IB VBC VBCP VBN PGATE

* beta multiplier, K = 4
* W=8 L=4: gm/ID 23 at 0.25 uA, deep weak inversion, so the current is PTAT / R
XMN1 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2A PGATE NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2B PGATE NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2C PGATE NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2D PGATE NGATE DEGEN VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 213 kOhm: n Ut ln(4), 50 mV at tt, across it at 0.23 uA
XR DEGEN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=213.7
* W=2 L=8: long L for output resistance, the same device in every PMOS copy of PGATE
XMP1 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA bias, 0.25 uA into the OTA's two-unit diode
XMIB IB NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascode gate
* The top device runs at the array cascode's current density and the bottom one, in triode,
* sets the unit source's drain near 0.2 V.
XMPC VBC PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA VBC VBC VBCMID VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB VBC VBC VBCMID VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTC VBC VBC VBCMID VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD VBC VBC VBCMID VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTE VBC VBC VBCMID VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTF VBC VBC VBCMID VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three W=1 L=20 in series, in triode (L=20 is the kit's longest bin): about 0.27 V across them,
* which sets the unit sources' drains (mid) there. With one device mid sat at 0.15 V, barely
* saturated, and its gate-drain charge carried each full-scale edge's mid step into VBN
* (settling 5.09 us at ff, 1.98 V, 0 C; 2.55 us with three).
XMB VBCMID VBC XB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 XB1 VBC XB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 XB2 VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=2 L=3 gates on the two inner nodes, as on the units' mid: while VBC rises at power-up the
* devices' channel charge has no other way out, and on their own the nodes rose to 4.2 and 3.4 V
XCX1 VSS XB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCX2 VSS XB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode gate, the same scheme for the mirror
XMNC VBCP NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W=2 L=1 is one finger of the mirror cascode at 0.25 uA; W=1 L=13 below it runs in triode
* Its drop, the mirror diode's Vds, was 0.32 V at sf, 0 C and 0.45 V at fs, 70 C with L=20. L=13 balances the diode's margin
* at sf, 0 C against the cascode's at fs, 70 C (both crossings at 1.62 V): L=12 and L=15 each miss 50 mV at one of them.
XPT VBCP VBCP VBCPMID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB VBCPMID VBCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* The pull-up hangs from PGATE, so it is cut off once the loop runs.
XSU START NGATE PGATE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD START NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSI PGATE START NGATE VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN and VBC pre-charge
* The detector is a unit-type device, so the followers let go below the replica's working level.
* W=0.42 L=20 against the W=2 L=8 PGATE devices: 20 nA, the only standing current of the pre-charge
XQP SENSE PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDET SENSE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC1 VDD SENSE VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP RELEASE PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN RELEASE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=0.42 L=2: at L=4 VBC was left at 0.48 V when the pre-charge let go at sf, 0 C, and then slewed
* on its 0.25 uA branch into the reservoir (51 us start-up); W=1 L=1 overshoots and costs tt and ss
XPC2 VBC RELEASE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBC reservoir, 8 x 1.8 pF, about twice the cascodes' own gate load
* A full-scale edge kicks VBC through the cascodes' gate-drain overlap, and the units' sources pass
* the kick on to VBN. At ff and 0 C the reservoir cuts the VBC kick from 25 to about 5 mV. XPC2
* charges it at start-up; it lets go only when VBN is up, so VBC still overshoots by 0.3 to 0.5 V
* and comes down on its own branch within the start-up time.
XCB0 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB1 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB5 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB6 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB7 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends dac_bias
