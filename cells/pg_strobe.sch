v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_strobe: drawn by tools/schematic.py from cells/pg_strobe.py} 0 -140 0 0 0.4 0.4 {}
T {drives the reset capacitors of both doubler stages, which couple each top plate's rise back onto it} 0 -110 0 0 0.25 0.25 {}
C {ipin.sym} -300 60 0 0 {name=p0 lab=in}
C {opin.sym} -300 90 0 0 {name=p1 lab=out}
C {iopin.sym} -300 120 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=M1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M1_d lab=out}
C {lab_pin.sym} -20 140 0 0 {name=l_M1_g lab=in}
C {lab_pin.sym} 20 110 0 1 {name=l_M1_s lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l_M1_b lab=vdd}
T {l=0.45u w=8u ng=1 m=1
holds the idle strobe at vdd against 76 fF of coupling from tops that rise 2.6 V in 4 ns} -60 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 140 0 0 {name=M2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 110 0 1 {name=l_M2_d lab=out}
C {lab_pin.sym} 400 140 0 0 {name=l_M2_g lab=in}
C {lab_pin.sym} 440 170 0 1 {name=l_M2_s lab=vss}
C {lab_pin.sym} 440 140 0 1 {name=l_M2_b lab=vss}
T {l=0.45u w=4u ng=1 m=1
half the pull-up, the strobe falls within 1 ns} 360 185 0 0 0.2 0.2 {}
C {capa.sym} 840 140 0 0 {name=CW1
m=1
value=20f
footprint=none
device=wire_estimate}
C {lab_pin.sym} 840 110 0 0 {name=l_CW1_p lab=out}
C {lab_pin.sym} 840 170 0 0 {name=l_CW1_m lab=vss}
T {m=1 value=20f
estimated strobe wiring to both stages} 780 185 0 0 0.2 0.2 {}
