* dac_drive: rail-to-rail switch gate drivers, one per bit

.subckt dac_drive_bit VDD VSS D SW SWB
* true path, two stages
* Every pfet has L=0.25 because at L=0.15 it leaks 29 nA/um at ff and 70 C.
XP1 on D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 on D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5/0.25 and 2/0.15: edges near 1 ns into the 128 gates and wire of bit 7 at ss
XP2 SW on VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 SW on VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* complement path
* One stage only, so SWB leads SW by the small first stage's delay and both edges have the same slope.
XP3 SWB D VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN3 SWB D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_drive_bit

.subckt dac_drive VDD VSS D7 D6 D5 D4 D3 D2 D1 D0 SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 SWB7 SWB6 SWB5 SWB4 SWB3 SWB2 SWB1 SWB0
Xbit7 VDD VSS D7 SW7 SWB7 dac_drive_bit
Xbit6 VDD VSS D6 SW6 SWB6 dac_drive_bit
Xbit5 VDD VSS D5 SW5 SWB5 dac_drive_bit
Xbit4 VDD VSS D4 SW4 SWB4 dac_drive_bit
Xbit3 VDD VSS D3 SW3 SWB3 dac_drive_bit
Xbit2 VDD VSS D2 SW2 SWB2 dac_drive_bit
Xbit1 VDD VSS D1 SW1 SWB1 dac_drive_bit
Xbit0 VDD VSS D0 SW0 SWB0 dac_drive_bit
.ends dac_drive
