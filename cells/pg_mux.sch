v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_mux} 100 -340 0 0 0.4 0.4 {}
T {out follows zero while sel is low and one while sel is high, through transmission gates,
so the output is always driven and the gate has no series stack.} 100 -290 0 0 0.25 0.25 {}
T {twice the NMOS width
for equal conductance} 410 -85 0 0 0.2 0.2 {}
T {minimum hv
transmission gate} 410 35 0 0 0.2 0.2 {}
T {twice the NMOS width
for equal conductance} 810 -85 0 0 0.2 0.2 {}
T {minimum hv
transmission gate} 810 35 0 0 0.2 0.2 {}
T {estimated wire load} 1040 85 0 0 0.2 0.2 {}
T {zero side} 250 -150 0 0 0.25 0.25 {}
T {one side} 620 -150 0 0 0.25 0.25 {}
N 100 -180 330 -180 {lab=vdd}
N 330 -180 730 -180 {lab=vdd}
N 330 -180 330 -60 {lab=vdd}
N 320 -60 330 -60 {lab=vdd}
N 730 -180 730 -60 {lab=vdd}
N 720 -60 730 -60 {lab=vdd}
N 100 -60 280 -60 {lab=sel}
N 100 60 280 60 {lab=sel_b}
N 620 -60 680 -60 {lab=sel_b}
N 620 60 680 60 {lab=sel}
N 100 0 240 0 {lab=zero}
N 240 -110 240 0 {lab=zero}
N 240 0 240 110 {lab=zero}
N 240 -110 320 -110 {lab=zero}
N 320 -110 320 -90 {lab=zero}
N 240 110 320 110 {lab=zero}
N 320 90 320 110 {lab=zero}
N 480 -110 560 -110 {lab=one}
N 560 -110 720 -110 {lab=one}
N 560 -110 560 110 {lab=one}
N 720 -110 720 -90 {lab=one}
N 560 110 720 110 {lab=one}
N 720 90 720 110 {lab=one}
N 320 -30 320 0 {lab=out}
N 320 0 320 30 {lab=out}
N 320 0 720 0 {lab=out}
N 720 -30 720 0 {lab=out}
N 720 0 720 30 {lab=out}
N 720 0 1020 0 {lab=out}
N 1020 0 1100 0 {lab=out}
N 1020 0 1020 30 {lab=out}
N 320 60 330 60 {lab=vss}
N 330 60 330 180 {lab=vss}
N 720 60 730 60 {lab=vss}
N 730 60 730 180 {lab=vss}
N 100 180 330 180 {lab=vss}
N 330 180 730 180 {lab=vss}
N 730 180 1020 180 {lab=vss}
N 1020 90 1020 180 {lab=vss}
C {ipin.sym} 100 -60 0 0 {name=p0 lab=sel}
C {ipin.sym} 100 60 0 0 {name=p1 lab=sel_b}
C {ipin.sym} 100 0 0 0 {name=p2 lab=zero}
C {ipin.sym} 480 -110 0 0 {name=p3 lab=one}
C {opin.sym} 1100 0 0 0 {name=p4 lab=out}
C {iopin.sym} 100 -180 0 1 {name=p5 lab=vdd}
C {iopin.sym} 100 180 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 620 -60 0 0 {name=l1 lab=sel_b}
C {lab_pin.sym} 620 60 0 0 {name=l2 lab=sel}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=M1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=M2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=M3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -60 0 0 {name=M4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {capa.sym} 1020 60 0 0 {name=CW1
m=1
value=2f
footprint=none
device=wire_estimate
}
