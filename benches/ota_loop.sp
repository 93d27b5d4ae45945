ota_loop: V-to-I loop gain by voltage and current injection at G, trim codes 0, 16 and 31
* The blocks are placed as in the top level, with the injection source between the OTA's
* output and the pass device's gate.
.param tcode=16
Vsup vdd_n 0 {vdd}
Vref vref_s 0 0.4
Rref vref_s vref 1k

* trim pins and code 255, through 1 kOhm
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
RD vdd_n dall 1k

xbias vdd_n 0 ib vbc vbcp vbn pgate dac_bias
xota vdd_n 0 vref sense g_ota ib dac_ota
Vinj g_m1 g_ota dc 0 ac 1
Iinj 0 g_m1 dc 0 ac 0
xtrim vdd_n 0 top sense t4 t3 t2 t1 t0 dac_trim
xmirror vdd_n 0 g_m1 top vbcp vbn dac_mirror
xdrive vdd_n 0 dall dall dall dall dall dall dall dall sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0 swd7 swd6 swd5 swd4 swd3 swd2 swd1 swd0 dac_drive
xarray 0 iout vdd_n vbn vbc sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0 dac_array
xcancel 0 iout swd7 swd6 swd5 swd4 swd3 swd2 swd1 swd0 swb7 swb6 swb5 swb4 swb3 dac_cancel

* stated load
Vload load_s 0 1.0
Rload load_s iout 50k
Cload iout 0 1p

.control
* Middlebrook's two injections, one ac run each
foreach code 0 16 31
  alterparam tcode = $code
  reset
  ac dec 20 10 1g
  let ratio = -v(g_ota) / v(g_m1)
  wrdata loop_v_{$code}.dat ratio
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 1g
  let ratio = i(vinj) / (1 - i(vinj))
  wrdata loop_i_{$code}.dat ratio
end
.endc
.end
