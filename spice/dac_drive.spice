* dac_drive: rail-to-rail switch gate drivers, one per bit

.subckt dac_drive_bit VDD VSS D SW SWB SWD drive=1
* Each switch gate is a NOR of the data and the other gate, so a gate rises only once the other
* has fallen, on both edges: break before make. Cross-coupled NANDs (make before break) let SW rise
* first and put a 10 LSB wrong-way glitch on 0 to 255 (design notes, "Drivers: crossing and
* strength").
* Every pfet has L=0.25 because at L=0.15 it leaks 29 nA/um at ff and 70 C.

* data complement: it drives one NOR input only, so it scales with the NOR pair
XP1 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={drive}
XN1 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={drive}

* SW = NOR(DB, SWB)
* Two 10/0.25 pfets in series pull up as one 5/0.25; with 2/0.15 down, 0.4 ns edges into bit 7's
* gates alone at ss.
XP2 upper DB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={drive}
XP3 SW SWB upper VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={drive}
XN2 SW DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={drive}
* the device that holds SW low once SWB is high, sized like the one that pulls it: at the minimum
* 0.42/0.15 the drawn array's SWB7 dragged the held SW7 to -0.57 V
XN3 SW SWB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={drive}

* data through a pass gate
* SW's fall waits for DB, so SWB's fall straight from D came 0.29 to 0.56 ns earlier (ff to ss).
* On a carry the units that turn on then count against IOUT from SWB's fall while those that turn
* off still sink through their SW, and the output lost 1.8 to 3.3 fC. The inverter's devices at 1.6
* times their length delay D as much as DB at every corner (within 0.05 ns).
XP8 DT VSS D VDD sky130_fd_pr__pfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={drive}
XN8 DT VDD D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={drive}

* SWB = NOR(DT, SW), sized as SW
XP4 upperb DT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={drive}
XP5 SWB SW upperb VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={drive}
XN4 SWB DT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={drive}
XN5 SWB SW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={drive}

* SWD = NAND(D, SW), the gate line of the bit's dummies on IOUT (dac_cancel)
* It rises with D's fall, as SW falls, and falls only once SW has risen past the NAND's high
* threshold, so each dummy's channel forms and vanishes over the part of the edge where the switch's
* own channel vanishes and forms. The series pull-down, L=0.6, slows SWD's fall to SW's rise; at
* L=0.3 the dummies let go before the switches took their charge and the carry read 7.4 LSB at ff.
* Every bit's SWD carries 128 dummy gates, so one size serves all eight.
XP6 SWD D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XP7 SWD SW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XN6 SWD D nandmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XN7 nandmid SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
.ends dac_drive_bit

.subckt dac_drive VDD VSS D7 D6 D5 D4 D3 D2 D1 D0 SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0 SWB7 SWB6 SWB5 SWB4 SWB3 SWB2 SWB1 SWB0
+ SWD7 SWD6 SWD5 SWD4 SWD3 SWD2 SWD1 SWD0
* drive scales each bit's NOR pair with its drawn line's capacitance (extracted array: SW7 1.74 pF,
* SW6 1.60, SW5 1.38, SW4 0.97, SW3 0.54 and bits 2 to 0 0.32 to 0.15 pF), so that every bit's
* edge comes at about the same time
Xbit7 VDD VSS D7 SW7 SWB7 SWD7 dac_drive_bit drive=4
Xbit6 VDD VSS D6 SW6 SWB6 SWD6 dac_drive_bit drive=4
Xbit5 VDD VSS D5 SW5 SWB5 SWD5 dac_drive_bit drive=3
Xbit4 VDD VSS D4 SW4 SWB4 SWD4 dac_drive_bit drive=2
Xbit3 VDD VSS D3 SW3 SWB3 SWD3 dac_drive_bit drive=1
Xbit2 VDD VSS D2 SW2 SWB2 SWD2 dac_drive_bit
Xbit1 VDD VSS D1 SW1 SWB1 SWD1 dac_drive_bit
Xbit0 VDD VSS D0 SW0 SWB0 SWD0 dac_drive_bit
.ends dac_drive
