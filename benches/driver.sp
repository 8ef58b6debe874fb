driver bench: bottom plate and boost edges into the loads of two doubler stages
.param vp=2.7 per=100n tr=1n
vpump_src vpump 0 {vp}

* phases at vdd swing from ideal sources, plates in antiphase
vp1 p1 0 pulse(0 {vdd} 20n {tr} {tr} {per/2-tr} {per})
vp2 p2 0 pulse({vdd} 0 20n {tr} {tr} {per/2-tr} {per})
vp3 p3 0 pulse(0 {vdd} 25n {tr} {tr} {per/2-10n-tr} {per})
vp4 p4 0 pulse(0 {vdd} 75n {tr} {tr} {per/2-10n-tr} {per})
xdut p1 p2 p3 p4 bp_a bp_b g3 g4 vpump 0 driver

* each plate carries the fly capacitors of both stages, with 0.25 pF each for bottom-plate parasitics and wiring
cfa bp_a 0 12.5p
cfb bp_b 0 12.5p
cbst3 g3 0 0.44p
cbst4 g4 0 0.44p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bp_a bp_b g3 g4 vpump
tran 20p 320n
wrdata driver_edges.txt v(bp_a) v(bp_b) v(g3) v(g4) v(vpump)
.endc
.end
