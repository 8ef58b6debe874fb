* written by benches/settled_state.py from tt/regulation_state.raw at 4.288 us
.ic v(vout)=6.0341
.ic v(xdut.vmid)=4.3351
.ic v(xdut.vpump)=2.7520
.ic v(xdut.xpump.bp_a)=0.0017
.ic v(xdut.xpump.bp_b)=2.7505
.ic v(xdut.xpump.g3)=0.0000
.ic v(xdut.xpump.g4)=2.7513
.ic v(xdut.xpump.xdrive.p1n)=2.7519
.ic v(xdut.xpump.xdrive.p2n)=0.0000
.ic v(xdut.xpump.xdrive.p3n)=2.7519
.ic v(xdut.xpump.xdrive.p4n)=0.0000
.ic v(xdut.xpump.xstage1.gia)=0.6387
.ic v(xdut.xpump.xstage1.gib)=4.3392
.ic v(xdut.xpump.xstage1.gra)=2.6317
.ic v(xdut.xpump.xstage1.grb)=4.3383
.ic v(xdut.xpump.xstage1.nwd)=4.3352
.ic v(xdut.xpump.xstage1.nwia)=2.5132
.ic v(xdut.xpump.xstage1.nwib)=4.3383
.ic v(xdut.xpump.xstage1.nwoa)=4.3352
.ic v(xdut.xpump.xstage1.nwob)=4.6086
.ic v(xdut.xpump.xstage1.ta)=2.7499
.ic v(xdut.xpump.xstage1.tb)=4.3382
.ic v(xdut.xpump.xstage2.gia)=2.6086
.ic v(xdut.xpump.xstage2.gib)=6.0388
.ic v(xdut.xpump.xstage2.gra)=4.5430
.ic v(xdut.xpump.xstage2.grb)=6.0379
.ic v(xdut.xpump.xstage2.nwd)=6.0341
.ic v(xdut.xpump.xstage2.nwia)=4.4072
.ic v(xdut.xpump.xstage2.nwib)=6.0378
.ic v(xdut.xpump.xstage2.nwoa)=6.0341
.ic v(xdut.xpump.xstage2.nwob)=6.2818
.ic v(xdut.xpump.xstage2.ta)=4.3339
.ic v(xdut.xpump.xstage2.tb)=6.0377
.ic v(xdut.xrail.gate)=2.5708
.ic v(xdut.xrail.na)=0.7215
.ic v(xdut.xrail.nb)=0.7089
.ic v(xdut.xrail.pbias)=2.3976
.ic v(xdut.xrail.sx)=0.1925
.ic v(xdut.xrail.sy)=0.1228
.ic v(xdut.xrail.tail1)=3.0594
.ic v(xdut.xrail.tail2)=3.0622
.ic v(xdut.xrail.up)=2.3930
.ic v(xdut.xrail.vhalf)=1.2181
