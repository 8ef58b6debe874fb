v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_pass} 100 -340 0 0 0.4 0.4 {}
T {out = sel and data. A transmission gate passes data while sel is high, and an NMOS
holds out at vss while sel is low, so the output is always driven and no node floats.} 100 -290 0 0 0.25 0.25 {}
T {twice the NMOS width
for equal conductance} 410 -80 0 0 0.2 0.2 {}
T {minimum hv
transmission gate} 410 40 0 0 0.2 0.2 {}
T {holds out low
while sel is low} 800 40 0 0 0.2 0.2 {}
T {estimated wire load} 1000 85 0 0 0.2 0.2 {}
N 100 -180 320 -180 {lab=vdd}
N 320 -180 330 -180 {lab=vdd}
N 330 -180 330 -60 {lab=vdd}
N 320 -60 330 -60 {lab=vdd}
N 100 -60 280 -60 {lab=sel_b}
N 600 60 640 60 {lab=sel_b}
N 100 60 280 60 {lab=sel}
N 100 0 240 0 {lab=data}
N 240 -110 240 0 {lab=data}
N 240 0 240 110 {lab=data}
N 240 -110 320 -110 {lab=data}
N 320 -110 320 -90 {lab=data}
N 240 110 320 110 {lab=data}
N 320 90 320 110 {lab=data}
N 320 -30 320 0 {lab=out}
N 320 0 320 30 {lab=out}
N 320 0 680 0 {lab=out}
N 680 0 680 30 {lab=out}
N 680 0 980 0 {lab=out}
N 980 0 1060 0 {lab=out}
N 980 0 980 30 {lab=out}
N 320 60 330 60 {lab=vss}
N 330 60 330 180 {lab=vss}
N 680 60 690 60 {lab=vss}
N 690 60 690 180 {lab=vss}
N 680 90 680 180 {lab=vss}
N 100 180 330 180 {lab=vss}
N 330 180 680 180 {lab=vss}
N 680 180 690 180 {lab=vss}
N 690 180 980 180 {lab=vss}
N 980 90 980 180 {lab=vss}
C {ipin.sym} 100 60 0 0 {name=p0 lab=sel}
C {ipin.sym} 100 -60 0 0 {name=p1 lab=sel_b}
C {ipin.sym} 100 0 0 0 {name=p2 lab=data}
C {opin.sym} 1060 0 0 0 {name=p3 lab=out}
C {iopin.sym} 100 -180 0 1 {name=p4 lab=vdd}
C {iopin.sym} 100 180 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 600 60 0 0 {name=l1 lab=sel_b}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 660 60 0 0 {name=M3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {capa.sym} 980 60 0 0 {name=CW1
m=1
value=2f
footprint=none
device=wire_estimate
}
