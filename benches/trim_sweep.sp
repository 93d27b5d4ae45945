trim_sweep: full scale at data code 255 over all 32 trim codes, into the stated load
* reltol 1e-5: at the default 1e-3 the op at code 0, solved from code 16's point, came out 0.012% low
.option reltol=1e-5
.include benches/harness.inc
.include benches/code_255.inc

.control
op
let supply = v(vdd_n)
set pin_high = "$&supply"
.endc
.include benches/guess_here.inc
.control
* The pins move by alter, without a reset: a reset reloads the circuit, 2.5 s a code.
reset
set currents = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let pin4 = $pin_high * (floor($code / 16) - 2 * floor($code / 32))
  let pin3 = $pin_high * (floor($code / 8) - 2 * floor($code / 16))
  let pin2 = $pin_high * (floor($code / 4) - 2 * floor($code / 8))
  let pin1 = $pin_high * (floor($code / 2) - 2 * floor($code / 4))
  let pin0 = $pin_high * ($code - 2 * floor($code / 2))
  alter vt4 dc = $&pin4
  alter vt3 dc = $&pin3
  alter vt2 dc = $&pin2
  alter vt1 dc = $&pin1
  alter vt0 dc = $&pin0
  op
  let measured = -i(vload)
  set currents = ( $currents $&measured )
end
echo $currents > trim_sweep.txt
.endc
.end
