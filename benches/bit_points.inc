* code 0 and each bit alone, the output forced to its own code's place on the load line
* The deck names its load source Vload and its output node iout.
.control
alter vload dc = 1
op
let code0 = -i(vload)
let code0_v = v(iout)
print code0 code0_v >> linearity_points.txt
alter vload dc = 0.998039215686
op
let bit0 = -i(vload)
let bit0_v = v(iout)
print bit0 bit0_v >> linearity_points.txt
alter vload dc = 0.996078431373
op
let bit1 = -i(vload)
let bit1_v = v(iout)
print bit1 bit1_v >> linearity_points.txt
alter vload dc = 0.992156862745
op
let bit2 = -i(vload)
let bit2_v = v(iout)
print bit2 bit2_v >> linearity_points.txt
alter vload dc = 0.98431372549
op
let bit3 = -i(vload)
let bit3_v = v(iout)
print bit3 bit3_v >> linearity_points.txt
alter vload dc = 0.96862745098
op
let bit4 = -i(vload)
let bit4_v = v(iout)
print bit4 bit4_v >> linearity_points.txt
alter vload dc = 0.937254901961
op
let bit5 = -i(vload)
let bit5_v = v(iout)
print bit5 bit5_v >> linearity_points.txt
alter vload dc = 0.874509803922
op
let bit6 = -i(vload)
let bit6_v = v(iout)
print bit6 bit6_v >> linearity_points.txt
alter vload dc = 0.749019607843
op
let bit7 = -i(vload)
let bit7_v = v(iout)
print bit7 bit7_v >> linearity_points.txt
.endc
