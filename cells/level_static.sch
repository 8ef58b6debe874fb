v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_static} -400 -520 0 0 0.6 0.6 {}
T {out follows in, out_b is its complement, both at vdd levels.
For static inputs only, the outputs are the latch nodes without buffers.
Long pull-ups, so the pull-downs win with 1.08 V of gate drive at -40 C.} -400 -460 0 0 0.25 0.25 {}
N -400 -300 -260 -300 {lab=vdd_core}
N -280 -230 -280 -300 {lab=vdd_core}
N -280 -200 -260 -200 {lab=vdd_core}
N -260 -200 -260 -300 {lab=vdd_core}
N -400 -50 -320 -50 {lab=in}
N -320 -200 -320 100 {lab=in}
N -280 -170 -280 70 {lab=in_b}
N -280 130 -280 200 {lab=vss}
N -280 100 -260 100 {lab=vss}
N -260 100 -260 200 {lab=vss}
N -280 40 -60 40 {lab=in_b}
N -60 40 -60 100 {lab=in_b}
N -60 100 -40 100 {lab=in_b}
N -400 200 340 200 {lab=vss}
N -100 -340 340 -340 {lab=vdd}
N 0 -230 0 -340 {lab=vdd}
N 0 -200 -20 -200 {lab=vdd}
N -20 -200 -20 -340 {lab=vdd}
N 200 -230 200 -340 {lab=vdd}
N 200 -200 220 -200 {lab=vdd}
N 220 -200 220 -340 {lab=vdd}
N 0 -170 0 70 {lab=out}
N 200 -170 200 70 {lab=out_b}
N 0 -130 160 -130 {lab=out}
N 160 -130 160 -200 {lab=out}
N 200 -110 40 -110 {lab=out_b}
N 40 -110 40 -200 {lab=out_b}
N 0 130 0 200 {lab=vss}
N 0 100 20 100 {lab=vss}
N 20 100 20 200 {lab=vss}
N 200 130 200 200 {lab=vss}
N 200 100 180 100 {lab=vss}
N 180 100 180 200 {lab=vss}
N 240 100 280 100 {lab=in}
N 0 -20 340 -20 {lab=out}
N 200 20 340 20 {lab=out_b}
C {ipin.sym} -400 -50 0 0 {name=p1 lab=in}
C {opin.sym} 340 -20 0 0 {name=p2 lab=out}
C {opin.sym} 340 20 0 0 {name=p3 lab=out_b}
C {iopin.sym} -400 -300 0 1 {name=p4 lab=vdd_core}
C {iopin.sym} -100 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 1 {name=p6 lab=vss}
C {lab_wire.sym} -200 40 0 0 {name=l1 lab=in_b}
C {lab_pin.sym} 280 100 0 1 {name=l2 lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=M1
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {core inverter, static,
drives one gate} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {core inverter, static,
drives one gate} -400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -200 0 1 {name=M6
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -200 0 0 {name=M5
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {weak pull-ups, hold
the tap gates at vdd} 240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 100 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 1 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {pull-downs, win at
1.08 V and -40 C} 40 140 0 0 0.2 0.2 {}
