* two bits of an extracted array: unit a (bit 0), units b and c (bit 1)
.subckt dac_array VSS IOUT IOUTBI VBN VBC SW1 SW0 SWB1 SWB0
X1 net_a SW0 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 IOUTBI SWB0 net_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 IOUT SW1 net_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 net_c SW1 IOUT VSS sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
X5 IOUT SWB1 IOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw1 net_a SW0 6e-18
Cw2 SWB0 net_a 127e-18
Cw3 net_b SW1 20a
Cw4 net_b SWB1 0.018f
Cw5 net_c SWB1 9e-18
Cw6 net_c SW1 4e-18
Cw7 net_c SW1 5e-18
Cw8 IOUT SW0 2e-16
Cw9 IOUT SWB0 1e-16
Cw10 IOUT SW1 3e-16
Cw11 IOUT SWB1 5e-16
.ends
