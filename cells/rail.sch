v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail} -1180 -800 0 0 0.6 0.6 {}
T {Pump rail, vpump = vref + vfb + 0.3 V, so the pump starts weak and strengthens as the output rises.
Two PMOS pairs share one output, so vpump/2 settles at the mean of vref and vfb.
CC returns vpump to the gate through the cascode node sx, a fast pull-down on a rail dip (indirect compensation).
C1 adds a smaller share through the mirror node na.
vsense is tied to vpump at the level above and kept apart only to break the loop in its bench.} -1180 -740 0 0 0.25 0.25 {}
N -960 -560 520 -560 {lab=vdd}
N -960 460 880 460 {lab=vss}
N -960 300 -900 300 {lab=nbias}
N -860 -390 -860 270 {lab=pbias}
N -860 300 -840 300 {lab=vss}
N -840 300 -840 460 {lab=vss}
N -860 330 -860 460 {lab=vss}
N -860 -450 -860 -560 {lab=vdd}
N -860 -420 -880 -420 {lab=vdd}
N -880 -420 -880 -560 {lab=vdd}
N -820 -420 -600 -420 {lab=pbias}
N -800 -420 -800 -360 {lab=pbias}
N -800 -360 -860 -360 {lab=pbias}
N -560 -450 -560 -560 {lab=vdd}
N -560 -420 -540 -420 {lab=vdd}
N -540 -420 -540 -560 {lab=vdd}
N -700 -420 -700 -340 {lab=pbias}
N -700 -340 -280 -340 {lab=pbias}
N -280 -340 -280 -420 {lab=pbias}
N -280 -420 -260 -420 {lab=pbias}
N -220 -450 -220 -560 {lab=vdd}
N -220 -420 -200 -420 {lab=vdd}
N -200 -420 -200 -560 {lab=vdd}
N -560 -390 -560 -290 {lab=tail1}
N -620 -290 -500 -290 {lab=tail1}
N -560 -290 -560 -260 {lab=tail1}
N -620 -260 -500 -260 {lab=tail1}
N -220 -390 -220 -290 {lab=tail2}
N -280 -290 -160 -290 {lab=tail2}
N -220 -290 -220 -260 {lab=tail2}
N -280 -260 -160 -260 {lab=tail2}
N -720 -260 -660 -260 {lab=vref}
N -460 -260 -320 -260 {lab=vhalf}
N -120 -260 -60 -260 {lab=vfb}
N -500 -230 -500 -190 {lab=nb}
N -280 -230 -280 -190 {lab=nb}
N -500 -190 -280 -190 {lab=nb}
N -390 -190 -390 270 {lab=nb}
N -620 -230 -620 270 {lab=na}
N -160 -230 -160 -150 {lab=na}
N -620 -150 0 -150 {lab=na}
N -620 240 -680 240 {lab=na}
N -680 240 -680 300 {lab=na}
N -680 300 -660 300 {lab=na}
N -620 300 -600 300 {lab=vss}
N -600 300 -600 460 {lab=vss}
N -620 330 -620 460 {lab=vss}
N -390 240 -450 240 {lab=nb}
N -450 240 -450 300 {lab=nb}
N -450 300 -430 300 {lab=nb}
N -390 300 -370 300 {lab=vss}
N -370 300 -370 460 {lab=vss}
N -390 330 -390 460 {lab=vss}
N -80 60 -80 80 {lab=na}
N -80 80 0 80 {lab=na}
N -80 0 -80 -20 {lab=vpump}
N 0 -150 0 300 {lab=na}
N 0 150 20 150 {lab=na}
N 0 300 20 300 {lab=na}
N 60 -450 60 -560 {lab=vdd}
N 60 -420 40 -420 {lab=vdd}
N 40 -420 40 -560 {lab=vdd}
N 100 -420 220 -420 {lab=up}
N 60 -360 120 -360 {lab=up}
N 120 -360 120 -420 {lab=up}
N 60 -390 60 120 {lab=up}
N 60 180 60 270 {lab=sy}
N 60 150 80 150 {lab=vss}
N 60 300 80 300 {lab=vss}
N 80 150 80 460 {lab=vss}
N 60 330 60 460 {lab=vss}
N 260 -450 260 -560 {lab=vdd}
N 260 -420 280 -420 {lab=vdd}
N 280 -420 280 -560 {lab=vdd}
N 260 -390 260 120 {lab=gate}
N 260 180 260 270 {lab=sx}
N 260 150 280 150 {lab=vss}
N 260 300 280 300 {lab=vss}
N 280 150 280 460 {lab=vss}
N 260 330 260 460 {lab=vss}
N 180 150 180 300 {lab=nb}
N 180 150 220 150 {lab=nb}
N 180 300 220 300 {lab=nb}
N 140 230 180 230 {lab=nb}
N 260 -300 460 -300 {lab=gate}
N 400 -250 400 -300 {lab=gate}
N 500 -330 500 -560 {lab=vdd}
N 500 -300 520 -300 {lab=vdd}
N 520 -300 520 -560 {lab=vdd}
N 500 -270 500 -100 {lab=vpump}
N 340 -100 620 -100 {lab=vpump}
N 340 110 340 -100 {lab=vpump}
N 340 170 340 220 {lab=sx}
N 340 220 260 220 {lab=sx}
N 560 -70 560 -100 {lab=vpump}
N 560 -10 560 460 {lab=vss}
N 740 -160 880 -160 {lab=vsense}
N 800 -130 800 -160 {lab=vsense}
N 880 -130 880 -160 {lab=vsense}
N 800 -70 800 70 {lab=vhalf}
N 880 -70 880 -40 {lab=vhalf}
N 880 -40 800 -40 {lab=vhalf}
N 880 70 880 40 {lab=vhalf}
N 880 40 800 40 {lab=vhalf}
N 800 0 740 0 {lab=vhalf}
N 800 130 800 460 {lab=vss}
N 880 100 860 100 {lab=vss}
N 860 100 860 460 {lab=vss}
N 880 130 880 460 {lab=vss}
N 920 100 960 100 {lab=nbias}
C {ipin.sym} -720 -260 0 0 {name=p1 lab=vref}
C {ipin.sym} -60 -260 0 1 {name=p2 lab=vfb}
C {ipin.sym} -960 300 0 0 {name=p3 lab=nbias}
C {iopin.sym} 620 -100 0 0 {name=p4 lab=vpump}
C {ipin.sym} 740 -160 0 0 {name=p5 lab=vsense}
C {iopin.sym} -960 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} -960 460 0 1 {name=p7 lab=vss}
C {lab_wire.sym} -780 -420 0 0 {name=l1 lab=pbias}
C {lab_wire.sym} -520 -290 0 0 {name=l2 lab=tail1}
C {lab_wire.sym} -180 -290 0 0 {name=l3 lab=tail2}
C {lab_wire.sym} -370 -260 0 0 {name=l4 lab=vhalf}
C {lab_wire.sym} -320 -190 0 0 {name=l5 lab=nb}
C {lab_wire.sym} -520 -150 0 0 {name=l6 lab=na}
C {lab_wire.sym} 160 -420 0 0 {name=l7 lab=up}
C {lab_wire.sym} 60 230 3 0 {name=l8 lab=sy}
C {lab_wire.sym} 260 -200 3 0 {name=l9 lab=gate}
C {lab_wire.sym} 300 220 0 0 {name=l10 lab=sx}
C {lab_pin.sym} 140 230 0 0 {name=l11 lab=nb}
C {lab_pin.sym} -80 -20 0 0 {name=l12 lab=vpump}
C {lab_pin.sym} 400 -190 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l14 lab=vhalf}
C {lab_pin.sym} 960 100 0 1 {name=l15 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} -880 300 0 0 {name=MB1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {unit, 1 uA into
the tail mirror} -1010 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -840 -420 0 1 {name=MB2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {tail mirror master} -1040 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -420 0 0 {name=MT1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {twice the master, 2 uA tail
for the loop gain bandwidth} -760 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -420 0 0 {name=MT2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {twice the master,
2 uA tail} -400 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -260 0 0 {name=MA
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {long PMOS pair, gm near 2 uS
at 1 uA and a wide linear range,
takes inputs down to 0 V} -820 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 -260 0 1 {name=MB
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pair with vref} -560 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -260 0 0 {name=MD
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pair with vfb} -360 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -260 0 1 {name=MC
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pair with vfb,
which starts at 0 V} -220 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 300 0 0 {name=MNA
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {sum of the reference sides,
wide, so na is near 46 kOhm
as C1's current buffer} -760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -410 300 0 0 {name=MNB
l=4u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {sum of the feedback
sides, matches MNA} -520 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -420 0 1 {name=MP1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {mirror, long for gain} -40 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -420 0 0 {name=MP2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {sources the reference
sum into the gate} 140 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 150 0 0 {name=MNY
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {matches MNX, so both halves
of the gate stage sink at the
same drain voltage and vpump
keeps its set point} -140 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 300 0 0 {name=MNA2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {half the reference sum
and of C1's current
to the PMOS mirror} -140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 150 0 0 {name=MNX
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {self-cascode on MNB2, sixteen
times its W/L, so sx sits near
0.1 V and takes CC's current
at low impedance} 380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 300 0 0 {name=MNB2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {sinks half the feedback
sum from the gate, so the
gate stage draws 1 uA} 300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -300 0 0 {name=M6
l=0.45u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {pass device, 600 uA of
start-up current at 0.6 V
dropout, slow_cold} 540 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 140 0 0 {name=CC
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
T {0.29 pF, a rail dip lifts MNX's
gate-source voltage and pulls the
gate down within the event, unity
gain 170 to 400 kHz} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 30 0 0 {name=C1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
T {0.15 pF, half its current
reaches the gate through the
mirror, adds about 7 deg at tt} -260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -40 0 0 {name=C2
model=cap_cmim
w=163e-6
l=163e-6
m=1
spiceprefix=X}
T {40 pF reservoir, an event
dips the rail by about 0.2 V} 600 -60 0 0 0.2 0.2 {}
C {capa.sym} 400 -220 0 0 {name=C3
m=1
value=20f
footprint=none
device=wire_estimate}
T {estimate, gate wiring} 300 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 -100 0 0 {name=R1
w=0.5e-6
l=406e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {1.2 MOhm, the divider
is the 1 uA least load} 920 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=R2
w=0.5e-6
l=406e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {equal half, ratio 0.5} 640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 -100 0 0 {name=C4
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
T {0.15 pF across R1, offsets
the pair gates at vhalf and
leads the phase near the
unity gain} 920 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 1 {name=MOF
l=16u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {a quarter unit, 0.25 uA through
R1 and R2 in parallel lifts vpump
0.3 V, so the input switches' gate
reset works from the first event
at slow_cold} 920 140 0 0 0.2 0.2 {}
