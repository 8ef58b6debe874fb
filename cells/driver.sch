v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver} 60 -480 0 0 0.4 0.4 {}
T {Two inverters a phase on vpump. The inputs swing to vdd, so the first inverter also shifts down.
The reset strobes reach the doublers from phase_gen at vdd swing, with no driver here.} 60 -430 0 0 0.25 0.25 {}
T {p1 to bp_a, side a plate} 160 -320 0 0 0.3 0.3 {}
T {p2 to bp_b, side b plate} 1260 -320 0 0 0.3 0.3 {}
T {p3 to g3, side a boost} 2360 -320 0 0 0.3 0.3 {}
T {p4 to g4, side b boost} 3460 -320 0 0 0.3 0.3 {}
T {first stage, a tenth
of the second} 410 -150 0 0 0.2 0.2 {}
T {first stage} 410 -30 0 0 0.2 0.2 {}
T {6 pF plate rises in
4 ns at 2.4 V} 850 -150 0 0 0.2 0.2 {}
T {plate falls in about 8 ns,
slower than the output switch} 850 -30 0 0 0.2 0.2 {}
T {first stage, a tenth
of the second} 1510 -150 0 0 0.2 0.2 {}
T {first stage} 1510 -30 0 0 0.2 0.2 {}
T {6 pF plate rises in
4 ns at 2.4 V} 1950 -150 0 0 0.2 0.2 {}
T {plate falls in about 8 ns,
slower than the output switch} 1950 -30 0 0 0.2 0.2 {}
T {first stage, a tenth
of the second} 2610 -150 0 0 0.2 0.2 {}
T {first stage} 2610 -30 0 0 0.2 0.2 {}
T {0.22 pF boost step
in 1 ns} 3050 -150 0 0 0.2 0.2 {}
T {boost step in 1 ns} 3050 -30 0 0 0.2 0.2 {}
T {first stage, a tenth
of the second} 3710 -150 0 0 0.2 0.2 {}
T {first stage} 3710 -30 0 0 0.2 0.2 {}
T {0.22 pF boost step
in 1 ns} 4150 -150 0 0 0.2 0.2 {}
T {boost step in 1 ns} 4150 -30 0 0 0.2 0.2 {}
N 60 -240 4070 -240 {lab=vpump}
N 60 120 4070 120 {lab=vss}
N 160 -60 260 -60 {lab=p1}
N 260 -120 260 0 {lab=p1}
N 260 -120 280 -120 {lab=p1}
N 260 0 280 0 {lab=p1}
N 320 -240 320 -150 {lab=vpump}
N 320 -120 330 -120 {lab=vpump}
N 330 -240 330 -120 {lab=vpump}
N 320 30 320 120 {lab=vss}
N 320 0 330 0 {lab=vss}
N 330 0 330 120 {lab=vss}
N 320 -90 320 -30 {lab=p1n}
N 320 -60 700 -60 {lab=p1n}
N 700 -120 700 0 {lab=p1n}
N 700 -120 720 -120 {lab=p1n}
N 700 0 720 0 {lab=p1n}
N 760 -240 760 -150 {lab=vpump}
N 760 -120 770 -120 {lab=vpump}
N 770 -240 770 -120 {lab=vpump}
N 760 30 760 120 {lab=vss}
N 760 0 770 0 {lab=vss}
N 770 0 770 120 {lab=vss}
N 760 -90 760 -30 {lab=bp_a}
N 760 -60 1100 -60 {lab=bp_a}
N 1260 -60 1360 -60 {lab=p2}
N 1360 -120 1360 0 {lab=p2}
N 1360 -120 1380 -120 {lab=p2}
N 1360 0 1380 0 {lab=p2}
N 1420 -240 1420 -150 {lab=vpump}
N 1420 -120 1430 -120 {lab=vpump}
N 1430 -240 1430 -120 {lab=vpump}
N 1420 30 1420 120 {lab=vss}
N 1420 0 1430 0 {lab=vss}
N 1430 0 1430 120 {lab=vss}
N 1420 -90 1420 -30 {lab=p2n}
N 1420 -60 1800 -60 {lab=p2n}
N 1800 -120 1800 0 {lab=p2n}
N 1800 -120 1820 -120 {lab=p2n}
N 1800 0 1820 0 {lab=p2n}
N 1860 -240 1860 -150 {lab=vpump}
N 1860 -120 1870 -120 {lab=vpump}
N 1870 -240 1870 -120 {lab=vpump}
N 1860 30 1860 120 {lab=vss}
N 1860 0 1870 0 {lab=vss}
N 1870 0 1870 120 {lab=vss}
N 1860 -90 1860 -30 {lab=bp_b}
N 1860 -60 2200 -60 {lab=bp_b}
N 2360 -60 2460 -60 {lab=p3}
N 2460 -120 2460 0 {lab=p3}
N 2460 -120 2480 -120 {lab=p3}
N 2460 0 2480 0 {lab=p3}
N 2520 -240 2520 -150 {lab=vpump}
N 2520 -120 2530 -120 {lab=vpump}
N 2530 -240 2530 -120 {lab=vpump}
N 2520 30 2520 120 {lab=vss}
N 2520 0 2530 0 {lab=vss}
N 2530 0 2530 120 {lab=vss}
N 2520 -90 2520 -30 {lab=p3n}
N 2520 -60 2900 -60 {lab=p3n}
N 2900 -120 2900 0 {lab=p3n}
N 2900 -120 2920 -120 {lab=p3n}
N 2900 0 2920 0 {lab=p3n}
N 2960 -240 2960 -150 {lab=vpump}
N 2960 -120 2970 -120 {lab=vpump}
N 2970 -240 2970 -120 {lab=vpump}
N 2960 30 2960 120 {lab=vss}
N 2960 0 2970 0 {lab=vss}
N 2970 0 2970 120 {lab=vss}
N 2960 -90 2960 -30 {lab=g3}
N 2960 -60 3300 -60 {lab=g3}
N 3460 -60 3560 -60 {lab=p4}
N 3560 -120 3560 0 {lab=p4}
N 3560 -120 3580 -120 {lab=p4}
N 3560 0 3580 0 {lab=p4}
N 3620 -240 3620 -150 {lab=vpump}
N 3620 -120 3630 -120 {lab=vpump}
N 3630 -240 3630 -120 {lab=vpump}
N 3620 30 3620 120 {lab=vss}
N 3620 0 3630 0 {lab=vss}
N 3630 0 3630 120 {lab=vss}
N 3620 -90 3620 -30 {lab=p4n}
N 3620 -60 4000 -60 {lab=p4n}
N 4000 -120 4000 0 {lab=p4n}
N 4000 -120 4020 -120 {lab=p4n}
N 4000 0 4020 0 {lab=p4n}
N 4060 -240 4060 -150 {lab=vpump}
N 4060 -120 4070 -120 {lab=vpump}
N 4070 -240 4070 -120 {lab=vpump}
N 4060 30 4060 120 {lab=vss}
N 4060 0 4070 0 {lab=vss}
N 4070 0 4070 120 {lab=vss}
N 4060 -90 4060 -30 {lab=g4}
N 4060 -60 4400 -60 {lab=g4}
C {ipin.sym} 160 -60 0 0 {name=p0 lab=p1}
C {ipin.sym} 1260 -60 0 0 {name=p1 lab=p2}
C {ipin.sym} 2360 -60 0 0 {name=p2 lab=p3}
C {ipin.sym} 3460 -60 0 0 {name=p3 lab=p4}
C {opin.sym} 1100 -60 0 0 {name=p4 lab=bp_a}
C {opin.sym} 2200 -60 0 0 {name=p5 lab=bp_b}
C {opin.sym} 3300 -60 0 0 {name=p6 lab=g3}
C {opin.sym} 4400 -60 0 0 {name=p7 lab=g4}
C {iopin.sym} 60 -240 0 1 {name=p8 lab=vpump}
C {iopin.sym} 60 120 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 600 -60 0 1 {name=l1 lab=p1n}
C {lab_pin.sym} 1700 -60 0 1 {name=l2 lab=p2n}
C {lab_pin.sym} 2800 -60 0 1 {name=l3 lab=p3n}
C {lab_pin.sym} 3900 -60 0 1 {name=l4 lab=p4n}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -120 0 0 {name=MP1p1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1p1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -120 0 0 {name=MP2p1
l=0.45u
w=48u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 0 0 0 {name=MN2p1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -120 0 0 {name=MP1p2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN1p2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -120 0 0 {name=MP2p2
l=0.45u
w=48u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MN2p2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -120 0 0 {name=MP1p3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MN1p3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -120 0 0 {name=MP2p3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 0 0 0 {name=MN2p3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -120 0 0 {name=MP1p4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MN1p4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 -120 0 0 {name=MP2p4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 0 0 0 {name=MN2p4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
