* written by benches/settled_state.py from slow_cold/regulation_state.raw at 4.689 us
.ic v(vout)=6.0381
.ic v(xdut.vmid)=4.3885
.ic v(xdut.vpump)=2.8655
.ic v(xdut.xpump.bp_a)=0.0020
.ic v(xdut.xpump.bp_b)=2.8631
.ic v(xdut.xpump.g3)=0.0000
.ic v(xdut.xpump.g4)=2.8645
.ic v(xdut.xpump.xdrive.p1n)=2.8654
.ic v(xdut.xpump.xdrive.p2n)=0.0001
.ic v(xdut.xpump.xdrive.p3n)=2.8654
.ic v(xdut.xpump.xdrive.p4n)=0.0000
.ic v(xdut.xpump.xstage1.gia)=0.7052
.ic v(xdut.xpump.xstage1.gib)=4.3956
.ic v(xdut.xpump.xstage1.gra)=2.6540
.ic v(xdut.xpump.xstage1.grb)=4.3941
.ic v(xdut.xpump.xstage1.nwd)=4.3886
.ic v(xdut.xpump.xstage1.nwia)=2.6220
.ic v(xdut.xpump.xstage1.nwib)=4.3942
.ic v(xdut.xpump.xstage1.nwoa)=4.3886
.ic v(xdut.xpump.xstage1.nwob)=4.7395
.ic v(xdut.xpump.xstage1.ta)=2.8622
.ic v(xdut.xpump.xstage1.tb)=4.3941
.ic v(xdut.xpump.xstage2.gia)=2.6725
.ic v(xdut.xpump.xstage2.gib)=6.0461
.ic v(xdut.xpump.xstage2.gra)=4.5897
.ic v(xdut.xpump.xstage2.grb)=6.0445
.ic v(xdut.xpump.xstage2.nwd)=6.0381
.ic v(xdut.xpump.xstage2.nwia)=4.5271
.ic v(xdut.xpump.xstage2.nwib)=6.0444
.ic v(xdut.xpump.xstage2.nwoa)=6.0381
.ic v(xdut.xpump.xstage2.nwob)=6.3643
.ic v(xdut.xpump.xstage2.ta)=4.3868
.ic v(xdut.xpump.xstage2.tb)=6.0443
.ic v(xdut.xrail.gate)=2.0842
.ic v(xdut.xrail.na)=0.7983
.ic v(xdut.xrail.nb)=0.7830
.ic v(xdut.xrail.pbias)=2.0020
.ic v(xdut.xrail.sx)=0.2157
.ic v(xdut.xrail.sy)=0.0960
.ic v(xdut.xrail.tail1)=2.9113
.ic v(xdut.xrail.tail2)=2.9120
.ic v(xdut.xrail.up)=2.0244
.ic v(xdut.xrail.vhalf)=1.2167
