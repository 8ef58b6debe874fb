* a settled state of the whole circuit, cut down for the pump deck's tests
.ic v(vout)=6.0341
.ic v(xdut.vmid)=4.3351
.ic v(xdut.vpump)=2.7520
.ic v(xdut.xpump.bp_b)=2.7505
.ic v(xdut.xpump.xstage2.tb)=6.0377
.ic v(xdut.xrail.gate)=2.5708
.ic v(xdut.xcmp.latch)=1.1000
