* dac_mirror: V-to-I pass device and cascoded 1:1 PMOS mirror

.subckt dac_mirror VDD VSS G TOP VBCP IREF

* pass device, weak inversion: vdsat 46 mV at ss, Cgg 16 fF on the OTA
XM1 DRAIN G TOP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror pair: W/L = 1 keeps the diode's VSG low enough that the pass device stays saturated at
* trim code 31 in the cold crossings (W=10 L=20 left it -4 mV at sf, 1.62 V, 0 C); WL = 400 um^2
* at gm/ID near 8.5 gives sigma(ratio) near 0.65%
XMP1 HIGH DRAIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 OUTHIGH DRAIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascodes, five W=2 fingers each, so the bias stack can copy one finger
XMC1A DRAIN VBCP HIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1B DRAIN VBCP HIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1C DRAIN VBCP HIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1D DRAIN VBCP HIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1E DRAIN VBCP HIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMC2A IREF VBCP OUTHIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2B IREF VBCP OUTHIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2C IREF VBCP OUTHIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2D IREF VBCP OUTHIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2E IREF VBCP OUTHIGH VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dac_mirror
