v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_inv} 80 -230 0 0 0.4 0.4 {}
T {minimum hv length, balanced edges} 300 -75 0 0 0.2 0.2 {}
T {minimum hv device} 300 45 0 0 0.2 0.2 {}
T {estimated wire load} 560 85 0 0 0.2 0.2 {}
N 80 -140 220 -140 {lab=vdd}
N 220 -140 230 -140 {lab=vdd}
N 220 -140 220 -90 {lab=vdd}
N 230 -140 230 -60 {lab=vdd}
N 220 -60 230 -60 {lab=vdd}
N 80 0 160 0 {lab=in}
N 160 -60 160 0 {lab=in}
N 160 0 160 60 {lab=in}
N 160 -60 180 -60 {lab=in}
N 160 60 180 60 {lab=in}
N 220 -30 220 0 {lab=out}
N 220 0 220 30 {lab=out}
N 220 0 540 0 {lab=out}
N 540 0 600 0 {lab=out}
N 540 0 540 30 {lab=out}
N 220 60 230 60 {lab=vss}
N 230 60 230 140 {lab=vss}
N 220 90 220 140 {lab=vss}
N 80 140 220 140 {lab=vss}
N 220 140 230 140 {lab=vss}
N 230 140 540 140 {lab=vss}
N 540 90 540 140 {lab=vss}
C {ipin.sym} 80 0 0 0 {name=p0 lab=in}
C {opin.sym} 600 0 0 0 {name=p1 lab=out}
C {iopin.sym} 80 -140 0 1 {name=p2 lab=vdd}
C {iopin.sym} 80 140 0 1 {name=p3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {capa.sym} 540 60 0 0 {name=CW1
m=1
value=3f
footprint=none
device=wire_estimate
}
