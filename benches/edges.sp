edges: the trimmed part through codes 127, 128, 127, 0, 255, 0, 4 us a code, 2 ns edges, stated load
* edges at 2, 6, 10, 14 and 18 us; the record ends at 22 us
.option reltol=1e-5
.include benches/harness.inc

* frozen >= 0 holds that code on the data pins for the operating points; -1 runs the sequence
.param frozen=-1
.param code_now={trimming ? 255 : frozen}
.param seq={code_now < 0 ? vsup : 0}
.param fix={code_now < 0 ? 0 : vsup}
.param fb7={floor(code_now/128) - 2*floor(code_now/256)}
.param fb6={floor(code_now/64) - 2*floor(code_now/128)}
.param fb5={floor(code_now/32) - 2*floor(code_now/64)}
.param fb4={floor(code_now/16) - 2*floor(code_now/32)}
.param fb3={floor(code_now/8) - 2*floor(code_now/16)}
.param fb2={floor(code_now/4) - 2*floor(code_now/8)}
.param fb1={floor(code_now/2) - 2*floor(code_now/4)}
.param fb0={code_now - 2*floor(code_now/2)}

* bit 7 over the sequence: 0 1 0 0 1 0; bits 6 to 0: 1 0 1 0 1 0
VS7 d7_q 0 pwl(0 0 1.999u 0 2.001u {seq} 5.999u {seq} 6.001u 0 13.999u 0 14.001u {seq} 17.999u {seq} 18.001u 0)
VS6 d6_q 0 pwl(0 {seq} 1.999u {seq} 2.001u 0 5.999u 0 6.001u {seq} 9.999u {seq} 10.001u 0 13.999u 0 14.001u {seq} 17.999u {seq} 18.001u 0)
VS5 d5_q 0 pwl(0 {seq} 1.999u {seq} 2.001u 0 5.999u 0 6.001u {seq} 9.999u {seq} 10.001u 0 13.999u 0 14.001u {seq} 17.999u {seq} 18.001u 0)
VS4 d4_q 0 pwl(0 {seq} 1.999u {seq} 2.001u 0 5.999u 0 6.001u {seq} 9.999u {seq} 10.001u 0 13.999u 0 14.001u {seq} 17.999u {seq} 18.001u 0)
VS3 d3_q 0 pwl(0 {seq} 1.999u {seq} 2.001u 0 5.999u 0 6.001u {seq} 9.999u {seq} 10.001u 0 13.999u 0 14.001u {seq} 17.999u {seq} 18.001u 0)
VS2 d2_q 0 pwl(0 {seq} 1.999u {seq} 2.001u 0 5.999u 0 6.001u {seq} 9.999u {seq} 10.001u 0 13.999u 0 14.001u {seq} 17.999u {seq} 18.001u 0)
VS1 d1_q 0 pwl(0 {seq} 1.999u {seq} 2.001u 0 5.999u 0 6.001u {seq} 9.999u {seq} 10.001u 0 13.999u 0 14.001u {seq} 17.999u {seq} 18.001u 0)
VS0 d0_q 0 pwl(0 {seq} 1.999u {seq} 2.001u 0 5.999u 0 6.001u {seq} 9.999u {seq} 10.001u 0 13.999u 0 14.001u {seq} 17.999u {seq} 18.001u 0)
VD7 d7_s d7_q {fix*fb7}
VD6 d6_s d6_q {fix*fb6}
VD5 d5_s d5_q {fix*fb5}
VD4 d4_s d4_q {fix*fb4}
VD3 d3_s d3_q {fix*fb3}
VD2 d2_s d2_q {fix*fb2}
VD1 d1_s d1_q {fix*fb1}
VD0 d0_s d0_q {fix*fb0}

* 1 A AC probe into the output: its voltage is the output's impedance
Iprobe 0 iout dc 0 ac 1

.include benches/production_trim.inc
.control
* each code's level, capacitance and conductance at the trimmed part's operating point

foreach code 0 255 127 128
  alterparam frozen = $code
  reset
  op
  let level = v(iout)
  set level_text = "$&level"
  ac lin 1 1meg 1meg
  let admittance = 1 / v(iout)
  let capacitance = imag(admittance) / (2 * pi * 1e6)
  let conductance = real(admittance)
  echo "$code $level_text $&capacitance $&conductance" >> edges_op.txt
end

* the sequence, from the operating point at code 127
alterparam frozen = -1
reset
save v(iout) v(xdut.ioutbi) v(xdut.vbn) v(xdut.vbc) v(xdut.vbd) v(xdut.sw7) v(xdut.swb7) v(xdut.sw0) v(xdut.swb0)
tran 1n 22u 0 5n
wrdata edges.dat v(iout)
* the inner nodes for the waveform review
wrdata edges_nodes.dat v(xdut.ioutbi) v(xdut.vbn) v(xdut.vbc) v(xdut.vbd) v(xdut.sw7) v(xdut.swb7) v(xdut.sw0) v(xdut.swb0)
.endc
.end
