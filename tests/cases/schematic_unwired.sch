v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {an inverter tied by labels alone, with no wire} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=in}
C {opin.sym} -300 70 0 0 {name=p1 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 120 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vdd}
T {minimum length} -60 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 120 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 90 0 1 {name=l5 lab=out}
C {lab_pin.sym} 400 120 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 120 0 1 {name=l8 lab=vss}
T {minimum width} 360 165 0 0 0.2 0.2 {}
