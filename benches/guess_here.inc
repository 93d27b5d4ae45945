* the harness's starting guess, replaced by the operating point that the run has just solved
* Call it after an op and before the reset that precedes the analysis it serves. The list follows
* the order of guess1 to guess30 in benches/harness.inc.
.control
set guess_nodes = ( ib g sense top vbc vbcp vbn xbias.degen xbias.ngate pgate xbias.vbcmid xbias.vbcpmid xbias.sense xbias.release xbias.start xmirror.drain xmirror.high xmirror.outhigh xota.tail xota.x xota.y xota.z4 ioutbi vbd xservo.tail xservo.t1 xservo.pam xservo.nb xservo.nbm xdump.kmid )
set guess_index = 0
foreach node $guess_nodes
  let index = $guess_index + 1
  set guess_index = "$&index"
  let value = v(xdut.$node)
  alterparam guess{$guess_index} = $&value
end
.endc
