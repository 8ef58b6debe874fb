* written by benches/settled_state.py from fast_hot/regulation_state.raw at 4.587 us
.ic v(vout)=6.0260
.ic v(xdut.vmid)=4.2889
.ic v(xdut.vpump)=2.6357
.ic v(xdut.xpump.bp_a)=0.0039
.ic v(xdut.xpump.bp_b)=2.6333
.ic v(xdut.xpump.g3)=0.0001
.ic v(xdut.xpump.g4)=2.6346
.ic v(xdut.xpump.xdrive.p1n)=2.6356
.ic v(xdut.xpump.xdrive.p2n)=0.0001
.ic v(xdut.xpump.xdrive.p3n)=2.6356
.ic v(xdut.xpump.xdrive.p4n)=0.0000
.ic v(xdut.xpump.xstage1.gia)=0.6069
.ic v(xdut.xpump.xstage1.gib)=4.2949
.ic v(xdut.xpump.xstage1.gra)=2.5723
.ic v(xdut.xpump.xstage1.grb)=4.2934
.ic v(xdut.xpump.xstage1.nwd)=4.2889
.ic v(xdut.xpump.xstage1.nwia)=2.4233
.ic v(xdut.xpump.xstage1.nwib)=4.2935
.ic v(xdut.xpump.xstage1.nwoa)=4.2889
.ic v(xdut.xpump.xstage1.nwob)=4.4882
.ic v(xdut.xpump.xstage1.ta)=2.6318
.ic v(xdut.xpump.xstage1.tb)=4.2934
.ic v(xdut.xpump.xstage2.gia)=2.5817
.ic v(xdut.xpump.xstage2.gib)=6.0333
.ic v(xdut.xpump.xstage2.gra)=4.4785
.ic v(xdut.xpump.xstage2.grb)=6.0317
.ic v(xdut.xpump.xstage2.nwd)=6.0260
.ic v(xdut.xpump.xstage2.nwia)=4.3323
.ic v(xdut.xpump.xstage2.nwib)=6.0316
.ic v(xdut.xpump.xstage2.nwoa)=6.0260
.ic v(xdut.xpump.xstage2.nwob)=6.2071
.ic v(xdut.xpump.xstage2.ta)=4.2867
.ic v(xdut.xpump.xstage2.tb)=6.0315
.ic v(xdut.xrail.gate)=2.9737
.ic v(xdut.xrail.na)=0.6028
.ic v(xdut.xrail.nb)=0.5848
.ic v(xdut.xrail.pbias)=2.8302
.ic v(xdut.xrail.sx)=0.2129
.ic v(xdut.xrail.sy)=0.1507
.ic v(xdut.xrail.tail1)=3.1240
.ic v(xdut.xrail.tail2)=3.1263
.ic v(xdut.xrail.up)=2.8107
.ic v(xdut.xrail.vhalf)=1.2185
