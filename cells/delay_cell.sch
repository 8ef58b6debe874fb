v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell} 60 -480 0 0 0.4 0.4 {}
T {Each edge is delayed by one starved discharge at 1 uA, with no regenerative node.
Each ramp is read by a PMOS alone. The reader's NMOS takes the ramp's own precharge signal,
so no current flows from vdd to ground while a ramp crosses.} 60 -430 0 0 0.25 0.25 {}
T {input buffer} 120 -300 0 0 0.25 0.25 {}
T {first ramp, delays the falling input edge} 620 -300 0 0 0.25 0.25 {}
T {reader} 1120 -300 0 0 0.25 0.25 {}
T {second ramp, delays the rising input edge} 2120 -300 0 0 0.25 0.25 {}
T {output} 2620 -300 0 0 0.25 0.25 {}
T {sharp edge for the first ramp, in_b
also serves the phase logic as the
input's complement} 310 -150 0 0 0.2 0.2 {}
T {fast falling edge, so the precharge
starts before the reader kicks the
first ramp below vss} 310 -30 0 0 0.2 0.2 {}
T {estimated wire load} 580 220 0 0 0.2 0.2 {}
T {fast precharge of
the ramp node} 810 -150 0 0 0.2 0.2 {}
T {switch above the
bias units} 810 -30 0 0 0.2 0.2 {}
T {one unit, 1 uA
sets the ramp} 810 90 0 0 0.2 0.2 {}
T {2.3 fF, with the reader gate
sets a 4 ns delay at 1 uA} 870 225 0 0 0.2 0.2 {}
T {reads the ramp at a PMOS
threshold below vdd} 1310 -150 0 0 0.2 0.2 {}
T {off before the ramp starts, so no
crowbar current. Minimum width
kicks read_a least below vss} 1310 -30 0 0 0.2 0.2 {}
T {estimated wire load} 1580 220 0 0 0.2 0.2 {}
T {sharp edge for the
second ramp} 1810 -150 0 0 0.2 0.2 {}
T {minimum hv device} 1810 -30 0 0 0.2 0.2 {}
T {estimated wire load} 2080 220 0 0 0.2 0.2 {}
T {fast precharge of
the ramp node} 2310 -150 0 0 0.2 0.2 {}
T {switch above the
bias units} 2310 -30 0 0 0.2 0.2 {}
T {one unit, 1 uA
sets the ramp} 2310 90 0 0 0.2 0.2 {}
T {2.0 fF, smallest MIM. The
second ramp is read by a
loaded output, so it is
the smaller} 2390 215 0 0 0.2 0.2 {}
T {drives a delay cell
and two pass gates} 2810 -150 0 0 0.2 0.2 {}
T {off before the second ramp starts,
so no crowbar current. Minimum width
kicks out least below vss} 2810 -30 0 0 0.2 0.2 {}
T {estimated wire load} 3080 220 0 0 0.2 0.2 {}
N 60 -240 2730 -240 {lab=vdd}
N 220 -240 220 -150 {lab=vdd}
N 220 -120 230 -120 {lab=vdd}
N 230 -240 230 -120 {lab=vdd}
N 720 -240 720 -150 {lab=vdd}
N 720 -120 730 -120 {lab=vdd}
N 730 -240 730 -120 {lab=vdd}
N 1220 -240 1220 -150 {lab=vdd}
N 1220 -120 1230 -120 {lab=vdd}
N 1230 -240 1230 -120 {lab=vdd}
N 1720 -240 1720 -150 {lab=vdd}
N 1720 -120 1730 -120 {lab=vdd}
N 1730 -240 1730 -120 {lab=vdd}
N 2220 -240 2220 -150 {lab=vdd}
N 2220 -120 2230 -120 {lab=vdd}
N 2230 -240 2230 -120 {lab=vdd}
N 2720 -240 2720 -150 {lab=vdd}
N 2720 -120 2730 -120 {lab=vdd}
N 2730 -240 2730 -120 {lab=vdd}
N 60 300 3060 300 {lab=vss}
N 220 30 220 300 {lab=vss}
N 220 0 230 0 {lab=vss}
N 230 0 230 300 {lab=vss}
N 560 210 560 300 {lab=vss}
N 720 0 730 0 {lab=vss}
N 730 0 730 300 {lab=vss}
N 720 120 730 120 {lab=vss}
N 720 150 720 300 {lab=vss}
N 1060 210 1060 300 {lab=vss}
N 1220 30 1220 300 {lab=vss}
N 1220 0 1230 0 {lab=vss}
N 1230 0 1230 300 {lab=vss}
N 1560 210 1560 300 {lab=vss}
N 1720 30 1720 300 {lab=vss}
N 1720 0 1730 0 {lab=vss}
N 1730 0 1730 300 {lab=vss}
N 2060 210 2060 300 {lab=vss}
N 2220 0 2230 0 {lab=vss}
N 2230 0 2230 300 {lab=vss}
N 2220 120 2230 120 {lab=vss}
N 2220 150 2220 300 {lab=vss}
N 2560 210 2560 300 {lab=vss}
N 2720 30 2720 300 {lab=vss}
N 2720 0 2730 0 {lab=vss}
N 2730 0 2730 300 {lab=vss}
N 3060 210 3060 300 {lab=vss}
N 60 -60 160 -60 {lab=in}
N 160 -120 160 0 {lab=in}
N 160 -120 180 -120 {lab=in}
N 160 0 180 0 {lab=in}
N 1140 0 1180 0 {lab=in}
N 220 -90 220 -30 {lab=in_b}
N 220 -60 660 -60 {lab=in_b}
N 560 -60 560 150 {lab=in_b}
N 600 -60 600 -180 {lab=in_b}
N 600 -180 620 -180 {lab=in_b}
N 660 -120 660 0 {lab=in_b}
N 660 -120 680 -120 {lab=in_b}
N 660 0 680 0 {lab=in_b}
N 720 -90 720 -30 {lab=ramp_a}
N 720 -60 1160 -60 {lab=ramp_a}
N 1060 -60 1060 150 {lab=ramp_a}
N 1160 -120 1160 -60 {lab=ramp_a}
N 1160 -120 1180 -120 {lab=ramp_a}
N 720 30 720 90 {lab=tail_a}
N 640 120 680 120 {lab=nbias}
N 2140 120 2180 120 {lab=nbias}
N 1220 -90 1220 -30 {lab=read_a}
N 1220 -60 1660 -60 {lab=read_a}
N 1560 -60 1560 150 {lab=read_a}
N 1660 -120 1660 0 {lab=read_a}
N 1660 -120 1680 -120 {lab=read_a}
N 1660 0 1680 0 {lab=read_a}
N 2640 0 2680 0 {lab=read_a}
N 1720 -90 1720 -30 {lab=read_a_b}
N 1720 -60 2160 -60 {lab=read_a_b}
N 2060 -60 2060 150 {lab=read_a_b}
N 2160 -120 2160 0 {lab=read_a_b}
N 2160 -120 2180 -120 {lab=read_a_b}
N 2160 0 2180 0 {lab=read_a_b}
N 2220 -90 2220 -30 {lab=ramp_b}
N 2220 -60 2660 -60 {lab=ramp_b}
N 2560 -60 2560 150 {lab=ramp_b}
N 2660 -120 2660 -60 {lab=ramp_b}
N 2660 -120 2680 -120 {lab=ramp_b}
N 2220 30 2220 90 {lab=tail_b}
N 2720 -90 2720 -30 {lab=out}
N 2720 -60 3140 -60 {lab=out}
N 3060 -60 3060 150 {lab=out}
C {ipin.sym} 60 -60 0 0 {name=p0 lab=in}
C {opin.sym} 620 -180 0 0 {name=p1 lab=in_b}
C {opin.sym} 3140 -60 0 0 {name=p2 lab=out}
C {ipin.sym} 640 120 0 0 {name=p3 lab=nbias}
C {iopin.sym} 60 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} 60 300 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 1140 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 2140 120 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 2640 0 0 0 {name=l3 lab=read_a}
C {lab_pin.sym} 960 -60 0 1 {name=l4 lab=ramp_a}
C {lab_pin.sym} 720 60 0 0 {name=l5 lab=tail_a}
C {lab_pin.sym} 1460 -60 0 1 {name=l6 lab=read_a}
C {lab_pin.sym} 1960 -60 0 1 {name=l7 lab=read_a_b}
C {lab_pin.sym} 2460 -60 0 1 {name=l8 lab=ramp_b}
C {lab_pin.sym} 2220 60 0 0 {name=l9 lab=tail_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -120 0 0 {name=M1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {capa.sym} 560 180 0 0 {name=CW1
m=1
value=2f
footprint=none
device=wire_estimate
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=M3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=M5
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1060 180 0 0 {name=C1
model=cap_cmim
w=1.2e-6
l=1.3e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -120 0 0 {name=M6
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {capa.sym} 1560 180 0 0 {name=CW2
m=1
value=2f
footprint=none
device=wire_estimate
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -120 0 0 {name=M8
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=M9
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {capa.sym} 2060 180 0 0 {name=CW3
m=1
value=2f
footprint=none
device=wire_estimate
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -120 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=M11
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 120 0 0 {name=M12
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2560 180 0 0 {name=C2
model=cap_cmim
w=1.14e-6
l=1.14e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -120 0 0 {name=M13
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=M14
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {capa.sym} 3060 180 0 0 {name=CW4
m=1
value=3f
footprint=none
device=wire_estimate
}
