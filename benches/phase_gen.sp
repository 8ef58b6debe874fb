phase_gen bench: launch, event timing, rest state and idle current
.param vload=2.4

* supplies and bias
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
ibias vdd nbias dc 1u
xdiode nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* clock with rising edges at 50 ns + k 100 ns
vclk clk_src 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk_hv 200

* enable and grants change 20 ns after a rising edge
* both granted for two clocks, grant0 alone, grant1 alone, two clocks of none,
* then grant0 alone and enable falling inside that event, which leaves one event back to rest
ven en_src 0 pwl(0 0 1070n 0 1070.5n {vdd} 1770n {vdd} 1770.5n 0)
vg0 g0_src 0 pwl(0 0 1070n 0 1070.5n {vdd} 1270n {vdd} 1270.5n {vdd} 1370n {vdd} 1370.5n 0
+ 1670n 0 1670.5n {vdd} 1770n {vdd} 1770.5n 0)
vg1 g1_src 0 pwl(0 0 1070n 0 1070.5n {vdd} 1270n {vdd} 1270.5n 0 1370n 0 1370.5n {vdd}
+ 1470n {vdd} 1470.5n 0)
ren en_src en_hv 200
rg0 g0_src grant0_hv 200
rg1 g1_src grant1_hv 200

xdut clk_hv grant0_hv grant1_hv en_hv nbias p1 p2 p3 p4 p5 p6 vdd_dut 0 phase_gen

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
xlp5 l5 p5 load load sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xln5 l5 p5 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cw5 p5 0 10f
xlp6 l6 p6 load load sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xln6 l6 p6 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
cw6 p6 0 10f

.control
set num_threads=1
save vdd_dut clk_hv en_hv xdut.s0 xdut.s1 p1 p2 p3 p4 p5 p6 vdut#branch
* start from zero, so the flops begin in no chosen state and enable low must park them
tran 0.2n 2050n uic

* table for benches/phase_gen_measure.py
set wr_singlescale
set wr_vecnames
wrdata phase_gen.txt v(vdd_dut) v(clk_hv) v(en_hv) v(xdut.s0) v(xdut.s1) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) vdut#branch
.endc
.end
