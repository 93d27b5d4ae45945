servo_loop: the off side's servo, loop gain by voltage and current injection at VBD, codes 0, 127 and 255
* The blocks are placed as in the top level, with the injection source between the servo's output
* and the dump cascode's gate. Trim code 16, stated load, IOUTB on the supply.
.param code=0 tcode=16
.param b7={floor(code/128) - 2*floor(code/256)}
.param b6={floor(code/64) - 2*floor(code/128)}
.param b5={floor(code/32) - 2*floor(code/64)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b0={code - 2*floor(code/2)}
Vsup vdd_n 0 {vdd}
Vref vref_s 0 0.4
Rref vref_s vref 1k

* trim pins and data pins, through 1 kOhm
VT4 t4_s 0 {vdd*(floor(tcode/16)-2*floor(tcode/32))}
VT3 t3_s 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
VT2 t2_s 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
VT1 t1_s 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
VT0 t0_s 0 {vdd*(tcode-2*floor(tcode/2))}
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k
VD7 d7_s 0 {vdd*b7}
VD6 d6_s 0 {vdd*b6}
VD5 d5_s 0 {vdd*b5}
VD4 d4_s 0 {vdd*b4}
VD3 d3_s 0 {vdd*b3}
VD2 d2_s 0 {vdd*b2}
VD1 d1_s 0 {vdd*b1}
VD0 d0_s 0 {vdd*b0}
RD7 d7_s d7 1k
RD6 d6_s d6 1k
RD5 d5_s d5 1k
RD4 d4_s d4 1k
RD3 d3_s d3 1k
RD2 d2_s d2 1k
RD1 d1_s d1 1k
RD0 d0_s d0 1k

xbias vdd_n 0 ib vbc vbcp vbn pgate dac_bias
xota vdd_n 0 vref sense g ib dac_ota
xtrim vdd_n 0 top sense t4 t3 t2 t1 t0 dac_trim
xmirror vdd_n 0 g top vbcp vbn dac_mirror
xdrive vdd_n 0 d7 d6 d5 d4 d3 d2 d1 d0 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0 swd7 swd6 swd5 swd4 swd3 swd2 swd1 swd0 dac_drive
xarray 0 iout ioutbi vbn vbc sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0 dac_array
xcancel 0 iout swd7 swd6 swd5 swd4 swd3 swd2 swd1 swd0 swb7 swb6 swb5 swb4 swb3 dac_cancel
xservo vdd_n 0 ioutbi iout vbd_servo pgate dac_servo
Vinj vbd vbd_servo dc 0 ac 1
Iinj 0 vbd dc 0 ac 0
xdump 0 ioutbi vdd_n vbd vbn vbc swb7 swb6 swb5 swb4 swb3 swb2 swb1 swd7 swd6 swd5 swd4 dac_dump

* stated load
Vload load_s 0 1.0
Rload load_s iout 50k
Cload iout 0 1p

.control
* Middlebrook's two injections, one ac run each
foreach code 0 127 255
  alterparam code = $code
  reset
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 10 1g
  let ratio = -v(vbd_servo) / v(vbd)
  wrdata loop_v_{$code}.dat ratio
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 1g
  let ratio = i(vinj) / (1 - i(vinj))
  wrdata loop_i_{$code}.dat ratio
end
.endc
.end
