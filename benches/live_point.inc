* the rail detector's middle branch is also a dc solution, so steer every operating point to the regulated one
.nodeset v(vreg)=1.28 v(xdut.gate)={vdd-1.15}
.nodeset v(xdut.prebias)=0 v(xdut.xrep.detect)=0 v(xdut.xrep.release)={vdd} v(xdut.xrep.copy_gate)={vdd}
.nodeset v(xdut.xrep.hysteresis)={vdd} v(xdut.xrep.amp_diode)={vdd-1.15}
.nodeset v(xdut.xrep.outa)=0.57 v(xdut.xrep.outb)=0.57 v(xdut.vc)=0.7
.nodeset v(vq)=1.28 v(xdut.qgate)={vdd-1.3}
