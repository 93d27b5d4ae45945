* testbench harness around one apaphasedac, with a starting guess for its operating points
.include benches/harness_from_zero.inc

* starting guess for operating points, near the live state at tt (code 0 for the dump servo)
* Without it the first point of a DC sweep needs gmin stepping, and then every later point does
* too. benches/guess_here.inc replaces the values with an operating point of the run itself.
* The start-up benches include benches/harness_from_zero.inc instead, because under uic ngspice
* loads every nodeset as a starting voltage.
.param guess1={vsup-0.46} guess2=1.14 guess3=0.4 guess4=0.49 guess5=0.92 guess6={vsup-0.92}
+ guess7=0.53 guess8=0.05 guess9=0.51 guess10={vsup-0.66} guess11=0.31 guess12={vsup-0.38}
+ guess13=0.02 guess14={vsup} guess15=0 guess16={vsup-0.81} guess17={vsup-0.38}
+ guess18={vsup-0.38} guess19={vsup-0.8} guess20=0.6 guess21=0.6 guess22=0.6
+ guess23=1.0 guess24=1.14 guess25=1.32 guess26={vsup-0.25} guess27=1.25 guess28=0.62
+ guess29=0.1 guess30=0.3
.nodeset v(xdut.ib)={guess1} v(xdut.g)={guess2} v(xdut.sense)={guess3} v(xdut.top)={guess4}
+ v(xdut.vbc)={guess5} v(xdut.vbcp)={guess6} v(xdut.vbn)={guess7} v(xdut.xbias.degen)={guess8}
+ v(xdut.xbias.ngate)={guess9} v(xdut.pgate)={guess10} v(xdut.xbias.vbcmid)={guess11}
+ v(xdut.xbias.vbcpmid)={guess12} v(xdut.xbias.sense)={guess13} v(xdut.xbias.release)={guess14}
+ v(xdut.xbias.start)={guess15} v(xdut.xmirror.drain)={guess16} v(xdut.xmirror.high)={guess17}
+ v(xdut.xmirror.outhigh)={guess18} v(xdut.xota.tail)={guess19} v(xdut.xota.x)={guess20}
+ v(xdut.xota.y)={guess21} v(xdut.xota.z4)={guess22}
+ v(xdut.ioutbi)={guess23} v(xdut.vbd)={guess24} v(xdut.xservo.tail)={guess25}
+ v(xdut.xservo.t1)={guess26} v(xdut.xservo.pam)={guess27} v(xdut.xservo.nb)={guess28}
+ v(xdut.xservo.nbm)={guess29} v(xdut.xdump.kmid)={guess30}
