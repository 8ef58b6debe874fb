v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up} -400 -520 0 0 0.6 0.6 {}
T {out follows in, out_b is its complement, both at vdd levels.
The pull-downs overpower the weak pull-ups at 1.08 V of gate drive.
A pull-down turning off kicks its floating low node below vss, and the core signal that rises
at the same moment lifts the node back through C1 or C2.} -400 -460 0 0 0.25 0.25 {}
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
N -400 200 800 200 {lab=vss}
N -100 -340 800 -340 {lab=vdd}
N 0 -230 0 -340 {lab=vdd}
N 0 -200 -20 -200 {lab=vdd}
N -20 -200 -20 -340 {lab=vdd}
N 200 -230 200 -340 {lab=vdd}
N 200 -200 220 -200 {lab=vdd}
N 220 -200 220 -340 {lab=vdd}
N 0 -170 0 70 {lab=node}
N 200 -170 200 70 {lab=node_b}
N 0 -130 160 -130 {lab=node}
N 160 -130 160 -200 {lab=node}
N 200 -110 40 -110 {lab=node_b}
N 40 -110 40 -200 {lab=node_b}
N 0 130 0 200 {lab=vss}
N 0 100 20 100 {lab=vss}
N 20 100 20 200 {lab=vss}
N 200 130 200 200 {lab=vss}
N 200 100 180 100 {lab=vss}
N 180 100 180 200 {lab=vss}
N 240 100 280 100 {lab=in}
N -90 -60 0 -60 {lab=node}
N -150 -60 -170 -60 {lab=in}
N 200 -120 230 -120 {lab=node_b}
N 200 -60 380 -60 {lab=node_b}
N 380 -200 380 100 {lab=node_b}
N 420 -230 420 -340 {lab=vdd}
N 420 -200 440 -200 {lab=vdd}
N 440 -200 440 -340 {lab=vdd}
N 420 -170 420 70 {lab=out}
N 420 130 420 200 {lab=vss}
N 420 100 440 100 {lab=vss}
N 440 100 440 200 {lab=vss}
N 420 -20 500 -20 {lab=out}
N 470 10 470 -20 {lab=out}
N 470 70 470 200 {lab=vss}
N 600 -60 660 -60 {lab=node}
N 660 -200 660 100 {lab=node}
N 700 -230 700 -340 {lab=vdd}
N 700 -200 720 -200 {lab=vdd}
N 720 -200 720 -340 {lab=vdd}
N 700 -170 700 70 {lab=out_b}
N 700 130 700 200 {lab=vss}
N 700 100 720 100 {lab=vss}
N 720 100 720 200 {lab=vss}
N 700 -20 800 -20 {lab=out_b}
N 760 10 760 -20 {lab=out_b}
N 760 70 760 200 {lab=vss}
C {ipin.sym} -400 -50 0 0 {name=p1 lab=in}
C {opin.sym} 500 -20 0 0 {name=p2 lab=out}
C {opin.sym} 800 -20 0 0 {name=p3 lab=out_b}
C {iopin.sym} -400 -300 0 1 {name=p4 lab=vdd_core}
C {iopin.sym} -100 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 1 {name=p6 lab=vss}
C {lab_wire.sym} -200 40 0 0 {name=l1 lab=in_b}
C {lab_pin.sym} 280 100 0 1 {name=l2 lab=in}
C {lab_wire.sym} 0 20 3 0 {name=l3 lab=node}
C {lab_wire.sym} 300 -60 0 0 {name=l4 lab=node_b}
C {lab_pin.sym} -170 -60 0 0 {name=l5 lab=in}
C {lab_pin.sym} 290 -120 0 1 {name=l6 lab=in_b}
C {lab_pin.sym} 600 -60 0 0 {name=l7 lab=node}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=M1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {core inverter,
fast rise at 1.08 V} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {core inverter, drives
one pull-down} -400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -200 0 1 {name=M6
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -200 0 0 {name=M5
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {weak pull-ups, small
gate, little coupling} 40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 100 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 1 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {pull-downs, win at
1.08 V and -40 C} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 -60 1 0 {name=C1
model=cap_cmim
w=1.6e-6
l=1.6e-6
m=1
spiceprefix=X}
T {rising in lifts node
while M4 turns off} -200 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -120 3 0 {name=C2
model=cap_cmim
w=1.6e-6
l=1.6e-6
m=1
spiceprefix=X}
T {rising in_b lifts node_b
while M3 turns off} 240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M7
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {30 fF load
within 1.5 ns} 460 120 0 0 0.2 0.2 {}
C {capa.sym} 470 40 0 0 {name=C3
m=1
value=3f
footprint=none
device=wire_estimate}
T {estimate,
wire load} 480 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -200 0 0 {name=M9
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=M10
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {30 fF load
within 1.5 ns} 740 120 0 0 0.2 0.2 {}
C {capa.sym} 760 40 0 0 {name=C4
m=1
value=3f
footprint=none
device=wire_estimate}
T {estimate,
wire load} 770 -100 0 0 0.2 0.2 {}
