offside_offset: the trimmed part's off side against its output at codes 0, 127, 128 and 255, stated load
.include benches/harness.inc

* the trim search holds code 255
.param code=0
.param code_now={trimming ? 255 : code}
.param b7={floor(code_now/128) - 2*floor(code_now/256)}
.param b6={floor(code_now/64) - 2*floor(code_now/128)}
.param b5={floor(code_now/32) - 2*floor(code_now/64)}
.param b4={floor(code_now/16) - 2*floor(code_now/32)}
.param b3={floor(code_now/8) - 2*floor(code_now/16)}
.param b2={floor(code_now/4) - 2*floor(code_now/8)}
.param b1={floor(code_now/2) - 2*floor(code_now/4)}
.param b0={code_now - 2*floor(code_now/2)}
VD7 d7_s 0 {vsup*b7}
VD6 d6_s 0 {vsup*b6}
VD5 d5_s 0 {vsup*b5}
VD4 d4_s 0 {vsup*b4}
VD3 d3_s 0 {vsup*b3}
VD2 d2_s 0 {vsup*b2}
VD1 d1_s 0 {vsup*b1}
VD0 d0_s 0 {vsup*b0}

.include benches/production_trim.inc
.control
* one line a code; the post fails on a code that is missing
foreach code 0 127 128 255
  alterparam code = $code
  reset
  op
  let offside_level = v(xdut.ioutbi)
  let output_level = v(iout)
  echo "$code $&offside_level $&output_level" >> offside_op.txt
end
.endc
.end
