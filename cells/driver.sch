v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver: drawn by tools/schematic.py from cells/driver.py} 0 -140 0 0 0.4 0.4 {}
T {two inverters a phase on vpump, inputs at vdd swing, so the first inverter also shifts down} 0 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 60 0 0 {name=p0 lab=p1}
C {ipin.sym} -300 90 0 0 {name=p1 lab=p2}
C {ipin.sym} -300 120 0 0 {name=p2 lab=p3}
C {ipin.sym} -300 150 0 0 {name=p3 lab=p4}
C {ipin.sym} -300 180 0 0 {name=p4 lab=p5}
C {ipin.sym} -300 210 0 0 {name=p5 lab=p6}
C {opin.sym} -300 240 0 0 {name=p6 lab=bp_a}
C {opin.sym} -300 270 0 0 {name=p7 lab=bp_b}
C {opin.sym} -300 300 0 0 {name=p8 lab=g3}
C {opin.sym} -300 330 0 0 {name=p9 lab=g4}
C {opin.sym} -300 360 0 0 {name=p10 lab=g5}
C {opin.sym} -300 390 0 0 {name=p11 lab=g6}
C {iopin.sym} -300 420 0 0 {name=p12 lab=vpump}
C {iopin.sym} -300 450 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MP1p1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_MP1p1_d lab=p1n}
C {lab_pin.sym} -20 140 0 0 {name=l_MP1p1_g lab=p1}
C {lab_pin.sym} 20 110 0 1 {name=l_MP1p1_s lab=vpump}
C {lab_pin.sym} 20 140 0 1 {name=l_MP1p1_b lab=vpump}
T {l=0.45u w=4u ng=1 m=1
first stage, a tenth of the second} -60 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 140 0 0 {name=MN1p1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l_MN1p1_d lab=p1n}
C {lab_pin.sym} 400 140 0 0 {name=l_MN1p1_g lab=p1}
C {lab_pin.sym} 440 170 0 1 {name=l_MN1p1_s lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l_MN1p1_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
first stage} 360 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 140 0 0 {name=MP2p1
l=0.45u
w=48u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l_MP2p1_d lab=bp_a}
C {lab_pin.sym} 820 140 0 0 {name=l_MP2p1_g lab=p1n}
C {lab_pin.sym} 860 110 0 1 {name=l_MP2p1_s lab=vpump}
C {lab_pin.sym} 860 140 0 1 {name=l_MP2p1_b lab=vpump}
T {l=0.45u w=48u ng=1 m=1
6 pF plate rises in 4 ns at 2.4 V} 780 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 140 0 0 {name=MN2p1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 110 0 1 {name=l_MN2p1_d lab=bp_a}
C {lab_pin.sym} 1240 140 0 0 {name=l_MN2p1_g lab=p1n}
C {lab_pin.sym} 1280 170 0 1 {name=l_MN2p1_s lab=vss}
C {lab_pin.sym} 1280 140 0 1 {name=l_MN2p1_b lab=vss}
T {l=0.45u w=8u ng=1 m=1
plate falls in about 8 ns, slower than the output switch} 1200 185 0 0 0.2 0.2 {}
C {capa.sym} 1680 140 0 0 {name=CWp1
m=1
value=5f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1680 110 0 0 {name=l_CWp1_p lab=p1n}
C {lab_pin.sym} 1680 170 0 0 {name=l_CWp1_m lab=vss}
T {m=1 value=5f
estimated inner wiring} 1620 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 140 0 0 {name=MP1p2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l_MP1p2_d lab=p2n}
C {lab_pin.sym} 2080 140 0 0 {name=l_MP1p2_g lab=p2}
C {lab_pin.sym} 2120 110 0 1 {name=l_MP1p2_s lab=vpump}
C {lab_pin.sym} 2120 140 0 1 {name=l_MP1p2_b lab=vpump}
T {l=0.45u w=4u ng=1 m=1
first stage, a tenth of the second} 2040 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN1p2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_MN1p2_d lab=p2n}
C {lab_pin.sym} -20 400 0 0 {name=l_MN1p2_g lab=p2}
C {lab_pin.sym} 20 430 0 1 {name=l_MN1p2_s lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l_MN1p2_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
first stage} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MP2p2
l=0.45u
w=48u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l_MP2p2_d lab=bp_b}
C {lab_pin.sym} 400 400 0 0 {name=l_MP2p2_g lab=p2n}
C {lab_pin.sym} 440 370 0 1 {name=l_MP2p2_s lab=vpump}
C {lab_pin.sym} 440 400 0 1 {name=l_MP2p2_b lab=vpump}
T {l=0.45u w=48u ng=1 m=1
6 pF plate rises in 4 ns at 2.4 V} 360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MN2p2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l_MN2p2_d lab=bp_b}
C {lab_pin.sym} 820 400 0 0 {name=l_MN2p2_g lab=p2n}
C {lab_pin.sym} 860 430 0 1 {name=l_MN2p2_s lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l_MN2p2_b lab=vss}
T {l=0.45u w=8u ng=1 m=1
plate falls in about 8 ns, slower than the output switch} 780 445 0 0 0.2 0.2 {}
C {capa.sym} 1260 400 0 0 {name=CWp2
m=1
value=5f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 1260 370 0 0 {name=l_CWp2_p lab=p2n}
C {lab_pin.sym} 1260 430 0 0 {name=l_CWp2_m lab=vss}
T {m=1 value=5f
estimated inner wiring} 1200 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MP1p3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l_MP1p3_d lab=p3n}
C {lab_pin.sym} 1660 400 0 0 {name=l_MP1p3_g lab=p3}
C {lab_pin.sym} 1700 370 0 1 {name=l_MP1p3_s lab=vpump}
C {lab_pin.sym} 1700 400 0 1 {name=l_MP1p3_b lab=vpump}
T {l=0.45u w=1u ng=1 m=1
first stage, a tenth of the second} 1620 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MN1p3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l_MN1p3_d lab=p3n}
C {lab_pin.sym} 2080 400 0 0 {name=l_MN1p3_g lab=p3}
C {lab_pin.sym} 2120 430 0 1 {name=l_MN1p3_s lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l_MN1p3_b lab=vss}
T {l=0.45u w=0.5u ng=1 m=1
first stage} 2040 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MP2p3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l_MP2p3_d lab=g3}
C {lab_pin.sym} -20 660 0 0 {name=l_MP2p3_g lab=p3n}
C {lab_pin.sym} 20 630 0 1 {name=l_MP2p3_s lab=vpump}
C {lab_pin.sym} 20 660 0 1 {name=l_MP2p3_b lab=vpump}
T {l=0.45u w=4u ng=1 m=1
0.22 pF boost step in 1 ns} -60 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 660 0 0 {name=MN2p3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l_MN2p3_d lab=g3}
C {lab_pin.sym} 400 660 0 0 {name=l_MN2p3_g lab=p3n}
C {lab_pin.sym} 440 690 0 1 {name=l_MN2p3_s lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l_MN2p3_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
boost step in 1 ns} 360 705 0 0 0.2 0.2 {}
C {capa.sym} 840 660 0 0 {name=CWp3
m=1
value=5f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 840 630 0 0 {name=l_CWp3_p lab=p3n}
C {lab_pin.sym} 840 690 0 0 {name=l_CWp3_m lab=vss}
T {m=1 value=5f
estimated inner wiring} 780 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 660 0 0 {name=MP1p4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l_MP1p4_d lab=p4n}
C {lab_pin.sym} 1240 660 0 0 {name=l_MP1p4_g lab=p4}
C {lab_pin.sym} 1280 630 0 1 {name=l_MP1p4_s lab=vpump}
C {lab_pin.sym} 1280 660 0 1 {name=l_MP1p4_b lab=vpump}
T {l=0.45u w=1u ng=1 m=1
first stage, a tenth of the second} 1200 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 660 0 0 {name=MN1p4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l_MN1p4_d lab=p4n}
C {lab_pin.sym} 1660 660 0 0 {name=l_MN1p4_g lab=p4}
C {lab_pin.sym} 1700 690 0 1 {name=l_MN1p4_s lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l_MN1p4_b lab=vss}
T {l=0.45u w=0.5u ng=1 m=1
first stage} 1620 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 660 0 0 {name=MP2p4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 690 0 1 {name=l_MP2p4_d lab=g4}
C {lab_pin.sym} 2080 660 0 0 {name=l_MP2p4_g lab=p4n}
C {lab_pin.sym} 2120 630 0 1 {name=l_MP2p4_s lab=vpump}
C {lab_pin.sym} 2120 660 0 1 {name=l_MP2p4_b lab=vpump}
T {l=0.45u w=4u ng=1 m=1
0.22 pF boost step in 1 ns} 2040 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=MN2p4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l_MN2p4_d lab=g4}
C {lab_pin.sym} -20 920 0 0 {name=l_MN2p4_g lab=p4n}
C {lab_pin.sym} 20 950 0 1 {name=l_MN2p4_s lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l_MN2p4_b lab=vss}
T {l=0.45u w=2u ng=1 m=1
boost step in 1 ns} -60 965 0 0 0.2 0.2 {}
C {capa.sym} 420 920 0 0 {name=CWp4
m=1
value=5f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 420 890 0 0 {name=l_CWp4_p lab=p4n}
C {lab_pin.sym} 420 950 0 0 {name=l_CWp4_m lab=vss}
T {m=1 value=5f
estimated inner wiring} 360 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 920 0 0 {name=MP1p5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 950 0 1 {name=l_MP1p5_d lab=p5n}
C {lab_pin.sym} 820 920 0 0 {name=l_MP1p5_g lab=p5}
C {lab_pin.sym} 860 890 0 1 {name=l_MP1p5_s lab=vpump}
C {lab_pin.sym} 860 920 0 1 {name=l_MP1p5_b lab=vpump}
T {l=0.45u w=1u ng=1 m=1
first stage, a tenth of the second} 780 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 920 0 0 {name=MN1p5
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 890 0 1 {name=l_MN1p5_d lab=p5n}
C {lab_pin.sym} 1240 920 0 0 {name=l_MN1p5_g lab=p5}
C {lab_pin.sym} 1280 950 0 1 {name=l_MN1p5_s lab=vss}
C {lab_pin.sym} 1280 920 0 1 {name=l_MN1p5_b lab=vss}
T {l=0.45u w=0.5u ng=1 m=1
first stage} 1200 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 920 0 0 {name=MP2p5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 950 0 1 {name=l_MP2p5_d lab=g5}
C {lab_pin.sym} 1660 920 0 0 {name=l_MP2p5_g lab=p5n}
C {lab_pin.sym} 1700 890 0 1 {name=l_MP2p5_s lab=vpump}
C {lab_pin.sym} 1700 920 0 1 {name=l_MP2p5_b lab=vpump}
T {l=0.45u w=2u ng=1 m=1
strobe edge under 1 ns} 1620 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 920 0 0 {name=MN2p5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 890 0 1 {name=l_MN2p5_d lab=g5}
C {lab_pin.sym} 2080 920 0 0 {name=l_MN2p5_g lab=p5n}
C {lab_pin.sym} 2120 950 0 1 {name=l_MN2p5_s lab=vss}
C {lab_pin.sym} 2120 920 0 1 {name=l_MN2p5_b lab=vss}
T {l=0.45u w=1u ng=1 m=1
strobe edge under 1 ns} 2040 965 0 0 0.2 0.2 {}
C {capa.sym} 0 1180 0 0 {name=CWp5
m=1
value=5f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 0 1150 0 0 {name=l_CWp5_p lab=p5n}
C {lab_pin.sym} 0 1210 0 0 {name=l_CWp5_m lab=vss}
T {m=1 value=5f
estimated inner wiring} -60 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1180 0 0 {name=MP1p6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1210 0 1 {name=l_MP1p6_d lab=p6n}
C {lab_pin.sym} 400 1180 0 0 {name=l_MP1p6_g lab=p6}
C {lab_pin.sym} 440 1150 0 1 {name=l_MP1p6_s lab=vpump}
C {lab_pin.sym} 440 1180 0 1 {name=l_MP1p6_b lab=vpump}
T {l=0.45u w=1u ng=1 m=1
first stage, a tenth of the second} 360 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1180 0 0 {name=MN1p6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 1150 0 1 {name=l_MN1p6_d lab=p6n}
C {lab_pin.sym} 820 1180 0 0 {name=l_MN1p6_g lab=p6}
C {lab_pin.sym} 860 1210 0 1 {name=l_MN1p6_s lab=vss}
C {lab_pin.sym} 860 1180 0 1 {name=l_MN1p6_b lab=vss}
T {l=0.45u w=0.5u ng=1 m=1
first stage} 780 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1180 0 0 {name=MP2p6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1210 0 1 {name=l_MP2p6_d lab=g6}
C {lab_pin.sym} 1240 1180 0 0 {name=l_MP2p6_g lab=p6n}
C {lab_pin.sym} 1280 1150 0 1 {name=l_MP2p6_s lab=vpump}
C {lab_pin.sym} 1280 1180 0 1 {name=l_MP2p6_b lab=vpump}
T {l=0.45u w=2u ng=1 m=1
strobe edge under 1 ns} 1200 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1180 0 0 {name=MN2p6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1150 0 1 {name=l_MN2p6_d lab=g6}
C {lab_pin.sym} 1660 1180 0 0 {name=l_MN2p6_g lab=p6n}
C {lab_pin.sym} 1700 1210 0 1 {name=l_MN2p6_s lab=vss}
C {lab_pin.sym} 1700 1180 0 1 {name=l_MN2p6_b lab=vss}
T {l=0.45u w=1u ng=1 m=1
strobe edge under 1 ns} 1620 1225 0 0 0.2 0.2 {}
C {capa.sym} 2100 1180 0 0 {name=CWp6
m=1
value=5f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 2100 1150 0 0 {name=l_CWp6_p lab=p6n}
C {lab_pin.sym} 2100 1210 0 0 {name=l_CWp6_m lab=vss}
T {m=1 value=5f
estimated inner wiring} 2040 1225 0 0 0.2 0.2 {}
