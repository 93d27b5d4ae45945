trim_sweep: full scale at data code 255 over all 32 trim codes, into the stated load
* reltol 1e-5: at the default 1e-3 the op at code 0, solved from code 16's point, came out 0.012% low
.option reltol=1e-5
.include benches/harness.inc
.include benches/code_255.inc

.control
op
.endc
.include benches/guess_here.inc
.control
set currents = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam tcode = $code
  reset
  op
  let measured = -i(vload)
  set currents = ( $currents $&measured )
end
echo $currents > trim_sweep.txt
.endc
.end
