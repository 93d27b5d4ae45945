* apaphasedac: 8-bit binary-weighted current-steering DAC, 10 uA full scale
.subckt apaphasedac VDD VSS VREF IOUT IOUTB D7 D6 D5 D4 D3 D2 D1 D0 T4 T3 T2 T1 T0
xbias VDD VSS IB VBC VBCP VBN PGATE dac_bias
xota VDD VSS VREF SENSE G IB dac_ota
xtrim VDD VSS TOP SENSE T4 T3 T2 T1 T0 dac_trim
xmirror VDD VSS G TOP VBCP VBN dac_mirror
xdrive VDD VSS D7 D6 D5 D4 D3 D2 D1 D0 SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0
+ SWB7 SWB6 SWB5 SWB4 SWB3 SWB2 SWB1 SWB0 SWD7 SWD6 SWD5 SWD4 SWD3 SWD2 SWD1 SWD0 dac_drive
xarray VSS IOUT IOUTBI VBN VBC SW7 SW6 SW5 SW4 SW3 SW2 SW1 SW0
+ SWB7 SWB6 SWB5 SWB4 SWB3 SWB2 SWB1 SWB0 dac_array
xcancel VSS IOUT SWD7 SWD6 SWD5 SWD4 SWD3 SWD2 SWD1 SWD0 SWB7 SWB6 SWB5 SWB4 SWB3 dac_cancel
xservo VDD VSS IOUTBI IOUT VBD PGATE dac_servo
xdump VSS IOUTBI IOUTB VBD VBN VBC SWB7 SWB6 SWB5 SWB4 SWB3 SWB2 SWB1 SWD7 SWD6 SWD5 SWD4 dac_dump
.ends apaphasedac
