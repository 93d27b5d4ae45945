headroom: least Vds - Vdsat of the pass device, the reference mirror and its cascodes and the OTA tail, code 255
.include benches/harness.inc
.include benches/code_255.inc

.include benches/production_trim.inc
.control
* PMOS values come out negative, so magnitudes are compared.
set devices = ( xmirror.xm1.msky130_fd_pr__nfet_01v8 xmirror.xmp1.msky130_fd_pr__pfet_01v8_lvt xmirror.xmp2.msky130_fd_pr__pfet_01v8_lvt xmirror.xmc1a.msky130_fd_pr__pfet_01v8_lvt xmirror.xmc2a.msky130_fd_pr__pfet_01v8_lvt xota.xpt0.msky130_fd_pr__pfet_01v8_lvt )
set least = 10
foreach code $trim_best 31
  alterparam tcode = $code
  reset
  op
  let top = v(xdut.top)
  echo "vtop_t{$code}_v = $&top"
  foreach device $devices
    let margin = abs(@m.xdut.{$device}[vds]) - abs(@m.xdut.{$device}[vdsat])
    if margin < $least
      set least = "$&margin"
      set tightest = "$device at trim code $code"
    end
  end
end
let headroom = $least * 1000
echo "headroom_mv = $&headroom"
echo "tightest: $tightest"
.endc
.end
