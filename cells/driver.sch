v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver: drawn by tools/schematic.py from cells/driver.py} 0 -140 0 0 0.4 0.4 {}
T {two inverters a phase on vpump, inputs at vdd swing, so the first inverter also shifts down} 0 -110 0 0 0.25 0.25 {}
T {the reset strobes reach the doublers from phase_gen at vdd swing, with no driver here} 0 -90 0 0 0.25 0.25 {}
C {ipin.sym} -300 80 0 0 {name=p0 lab=p1}
C {ipin.sym} -300 110 0 0 {name=p1 lab=p2}
C {ipin.sym} -300 140 0 0 {name=p2 lab=p3}
C {ipin.sym} -300 170 0 0 {name=p3 lab=p4}
C {opin.sym} -300 200 0 0 {name=p4 lab=bp_a}
C {opin.sym} -300 230 0 0 {name=p5 lab=bp_b}
C {opin.sym} -300 260 0 0 {name=p6 lab=g3}
C {opin.sym} -300 290 0 0 {name=p7 lab=g4}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vpump}
C {iopin.sym} -300 350 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MP1p1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_MP1p1_d lab=p1n}
C {lab_pin.sym} -20 160 0 0 {name=l_MP1p1_g lab=p1}
C {lab_pin.sym} 20 130 0 1 {name=l_MP1p1_s lab=vpump}
C {lab_pin.sym} 20 160 0 1 {name=l_MP1p1_b lab=vpump}
T {l=0.45u w=4u ng=1 m=1
first stage, a tenth of the second} -60 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 160 0 0 {name=MN1p1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l_MN1p1_d lab=p1n}
C {lab_pin.sym} 400 160 0 0 {name=l_MN1p1_g lab=p1}
C {lab_pin.sym} 440 190 0 1 {name=l_MN1p1_s lab=vss}
C {lab_pin.sym} 440 160 0 1 {name=l_MN1p1_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
first stage} 360 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 160 0 0 {name=MP2p1
l=0.45u
w=48u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l_MP2p1_d lab=bp_a}
C {lab_pin.sym} 820 160 0 0 {name=l_MP2p1_g lab=p1n}
C {lab_pin.sym} 860 130 0 1 {name=l_MP2p1_s lab=vpump}
C {lab_pin.sym} 860 160 0 1 {name=l_MP2p1_b lab=vpump}
T {l=0.45u w=48u ng=1 m=1
6 pF plate rises in 4 ns at 2.4 V} 780 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 160 0 0 {name=MN2p1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 130 0 1 {name=l_MN2p1_d lab=bp_a}
C {lab_pin.sym} 1240 160 0 0 {name=l_MN2p1_g lab=p1n}
C {lab_pin.sym} 1280 190 0 1 {name=l_MN2p1_s lab=vss}
C {lab_pin.sym} 1280 160 0 1 {name=l_MN2p1_b lab=vss}
T {l=0.45u w=8u ng=1 m=1
plate falls in about 8 ns, slower than the output switch} 1200 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 160 0 0 {name=MP1p2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l_MP1p2_d lab=p2n}
C {lab_pin.sym} 1660 160 0 0 {name=l_MP1p2_g lab=p2}
C {lab_pin.sym} 1700 130 0 1 {name=l_MP1p2_s lab=vpump}
C {lab_pin.sym} 1700 160 0 1 {name=l_MP1p2_b lab=vpump}
T {l=0.45u w=4u ng=1 m=1
first stage, a tenth of the second} 1620 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 160 0 0 {name=MN1p2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l_MN1p2_d lab=p2n}
C {lab_pin.sym} 2080 160 0 0 {name=l_MN1p2_g lab=p2}
C {lab_pin.sym} 2120 190 0 1 {name=l_MN1p2_s lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l_MN1p2_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
first stage} 2040 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MP2p2
l=0.45u
w=48u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l_MP2p2_d lab=bp_b}
C {lab_pin.sym} -20 420 0 0 {name=l_MP2p2_g lab=p2n}
C {lab_pin.sym} 20 390 0 1 {name=l_MP2p2_s lab=vpump}
C {lab_pin.sym} 20 420 0 1 {name=l_MP2p2_b lab=vpump}
T {l=0.45u w=48u ng=1 m=1
6 pF plate rises in 4 ns at 2.4 V} -60 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=MN2p2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l_MN2p2_d lab=bp_b}
C {lab_pin.sym} 400 420 0 0 {name=l_MN2p2_g lab=p2n}
C {lab_pin.sym} 440 450 0 1 {name=l_MN2p2_s lab=vss}
C {lab_pin.sym} 440 420 0 1 {name=l_MN2p2_b lab=vss}
T {l=0.45u w=8u ng=1 m=1
plate falls in about 8 ns, slower than the output switch} 360 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 420 0 0 {name=MP1p3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l_MP1p3_d lab=p3n}
C {lab_pin.sym} 820 420 0 0 {name=l_MP1p3_g lab=p3}
C {lab_pin.sym} 860 390 0 1 {name=l_MP1p3_s lab=vpump}
C {lab_pin.sym} 860 420 0 1 {name=l_MP1p3_b lab=vpump}
T {l=0.45u w=1u ng=1 m=1
first stage, a tenth of the second} 780 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=MN1p3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=l_MN1p3_d lab=p3n}
C {lab_pin.sym} 1240 420 0 0 {name=l_MN1p3_g lab=p3}
C {lab_pin.sym} 1280 450 0 1 {name=l_MN1p3_s lab=vss}
C {lab_pin.sym} 1280 420 0 1 {name=l_MN1p3_b lab=vss}
T {l=0.45u w=0.5u ng=1 m=1
first stage} 1200 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 420 0 0 {name=MP2p3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l_MP2p3_d lab=g3}
C {lab_pin.sym} 1660 420 0 0 {name=l_MP2p3_g lab=p3n}
C {lab_pin.sym} 1700 390 0 1 {name=l_MP2p3_s lab=vpump}
C {lab_pin.sym} 1700 420 0 1 {name=l_MP2p3_b lab=vpump}
T {l=0.45u w=4u ng=1 m=1
0.22 pF boost step in 1 ns} 1620 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 420 0 0 {name=MN2p3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l_MN2p3_d lab=g3}
C {lab_pin.sym} 2080 420 0 0 {name=l_MN2p3_g lab=p3n}
C {lab_pin.sym} 2120 450 0 1 {name=l_MN2p3_s lab=vss}
C {lab_pin.sym} 2120 420 0 1 {name=l_MN2p3_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
boost step in 1 ns} 2040 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 680 0 0 {name=MP1p4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l_MP1p4_d lab=p4n}
C {lab_pin.sym} -20 680 0 0 {name=l_MP1p4_g lab=p4}
C {lab_pin.sym} 20 650 0 1 {name=l_MP1p4_s lab=vpump}
C {lab_pin.sym} 20 680 0 1 {name=l_MP1p4_b lab=vpump}
T {l=0.45u w=1u ng=1 m=1
first stage, a tenth of the second} -60 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 680 0 0 {name=MN1p4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l_MN1p4_d lab=p4n}
C {lab_pin.sym} 400 680 0 0 {name=l_MN1p4_g lab=p4}
C {lab_pin.sym} 440 710 0 1 {name=l_MN1p4_s lab=vss}
C {lab_pin.sym} 440 680 0 1 {name=l_MN1p4_b lab=vss}
T {l=0.45u w=0.5u ng=1 m=1
first stage} 360 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 680 0 0 {name=MP2p4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 710 0 1 {name=l_MP2p4_d lab=g4}
C {lab_pin.sym} 820 680 0 0 {name=l_MP2p4_g lab=p4n}
C {lab_pin.sym} 860 650 0 1 {name=l_MP2p4_s lab=vpump}
C {lab_pin.sym} 860 680 0 1 {name=l_MP2p4_b lab=vpump}
T {l=0.45u w=4u ng=1 m=1
0.22 pF boost step in 1 ns} 780 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 680 0 0 {name=MN2p4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 650 0 1 {name=l_MN2p4_d lab=g4}
C {lab_pin.sym} 1240 680 0 0 {name=l_MN2p4_g lab=p4n}
C {lab_pin.sym} 1280 710 0 1 {name=l_MN2p4_s lab=vss}
C {lab_pin.sym} 1280 680 0 1 {name=l_MN2p4_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
boost step in 1 ns} 1200 725 0 0 0.2 0.2 {}
