phase_gen bench: events from the controller's toggles, idle and disabled states, terminal pairs
.param vload=2.4

* supplies and bias
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
ibias vdd nbias dc 1u
xdiode nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* toggles change 2 to 4 ns after the edges of a 10 MHz clock (rising at 50 ns + k 100 ns),
* toggle0 after rising and toggle1 after falling edges, never within 40 ns of each other
* enable at 300 ns, toggles still until 1 us, then eight events with idle clocks between them;
* the last toggle0 change at 1803 ns restores toggle0 = toggle1 ahead of the disable at 1910 ns,
* and both toggles move while disabled, ending unequal
ven en_src 0 pwl(0 0 300n 0 300.5n {vdd} 1910n {vdd} 1910.5n 0)
vt0 t0_src 0 pwl(0 0 1052n 0 1052.5n {vdd} 1153n {vdd} 1153.5n 0 1353n 0 1353.5n {vdd}
+ 1552n {vdd} 1552.5n 0 1803n 0 1803.5n {vdd} 2053n {vdd} 2053.5n 0)
vt1 t1_src 0 pwl(0 0 1104n 0 1104.5n {vdd} 1202n {vdd} 1202.5n 0 1304n 0 1304.5n {vdd}
+ 2003n {vdd} 2003.5n 0 2104n 0 2104.5n {vdd})
ren en_src en_hv 200
rt0 t0_src toggle0_hv 200
rt1 t1_src toggle1_hv 200

xdut toggle0_hv toggle1_hv en_hv nbias p1 p2 p3 p4 p5 p6 vdd_dut 0 phase_gen

* each phase drives a driver input on the 2.4 V rail and its wire
vload load 0 {vload}
xlp1 l1 p1 load load sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xln1 l1 p1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cw1 p1 0 10f
xlp2 l2 p2 load load sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xln2 l2 p2 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cw2 p2 0 10f
xlp3 l3 p3 load load sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xln3 l3 p3 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cw3 p3 0 10f
xlp4 l4 p4 load load sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xln4 l4 p4 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cw4 p4 0 10f
* the strobes drive the reset capacitors of both doubler stages, each into its reset node
xcr5a p5 gr5a cap_cmim w=5e-6 l=5e-6 m=1
xcr5b p5 gr5b cap_cmim w=5e-6 l=5e-6 m=1
cgr5a gr5a 0 10f
cgr5b gr5b 0 10f
cw5 p5 0 10f
xcr6a p6 gr6a cap_cmim w=5e-6 l=5e-6 m=1
xcr6b p6 gr6b cap_cmim w=5e-6 l=5e-6 m=1
cgr6a gr6a 0 10f
cgr6b gr6b 0 10f
cw6 p6 0 10f

* the terminals of every transistor, for the largest pair
.include $ROOT/build/saves/phase_gen.spice

.control
set num_threads=1
save vdut#branch
tran 0.2n 2200n uic
write phase_gen.raw
.endc
.end
