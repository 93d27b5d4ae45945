* data code 255: every data source tied to the supply, through the harness's 1 kOhm
VD7 d7_s vdd_n 0
VD6 d6_s vdd_n 0
VD5 d5_s vdd_n 0
VD4 d4_s vdd_n 0
VD3 d3_s vdd_n 0
VD2 d2_s vdd_n 0
VD1 d1_s vdd_n 0
VD0 d0_s vdd_n 0
