v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -1760 -940 0 0 0.6 0.6 {}
T {Decides on the falling edge of clk_hv and resets while it is high, cmp = 1 when vfb > vref.
The SR latch holds cmp from one decision to the next.
Fast edges on light nodes overshoot the rails by up to 0.3 V at fast_hot without the edge-control capacitors.} -1760 -880 0 0 0.25 0.25 {}
T {bias, 1 uA mirrored to a 2 uA tail, and preamplifier} -1760 -780 0 0 0.3 0.3 {}
T {strongarm latch, PMOS input, reset low while strobe is high} -960 -780 0 0 0.3 0.3 {}
T {strobe sequencing, the tail turns on only once the reset switches are fully off} -1760 120 0 0 0.3 0.3 {}
T {buffers with equal loads on the latch outputs, SR latch of two NAND gates set by out_fb, output inverter} -860 120 0 0 0.3 0.3 {}
N -1760 -700 -240 -700 {lab=vdd}
N -1760 0 -240 0 {lab=vss}
N -1660 -630 -1660 -700 {lab=vdd}
N -1660 -600 -1680 -600 {lab=vdd}
N -1680 -600 -1680 -700 {lab=vdd}
N -1660 -570 -1660 -190 {lab=mirror}
N -1620 -600 -1620 -540 {lab=mirror}
N -1660 -540 -1260 -540 {lab=mirror}
N -1380 -630 -1380 -700 {lab=vdd}
N -1380 -600 -1360 -600 {lab=vdd}
N -1360 -600 -1360 -700 {lab=vdd}
N -1420 -600 -1420 -540 {lab=mirror}
N -1380 -570 -1380 -410 {lab=tail}
N -1220 -630 -1220 -700 {lab=vdd}
N -1220 -600 -1200 -600 {lab=vdd}
N -1200 -600 -1200 -700 {lab=vdd}
N -1260 -600 -1260 -540 {lab=mirror}
N -1220 -570 -1220 -410 {lab=tail}
N -1660 -130 -1660 0 {lab=vss}
N -1660 -160 -1640 -160 {lab=vss}
N -1640 -160 -1640 0 {lab=vss}
N -1760 -160 -1700 -160 {lab=nbias}
N -1380 -410 -1220 -410 {lab=tail}
N -1380 -380 -1220 -380 {lab=tail}
N -1300 -410 -1300 -380 {lab=tail}
N -1480 -380 -1420 -380 {lab=vfb}
N -1180 -380 -1120 -380 {lab=vref}
N -1380 -350 -1380 -90 {lab=amp_fb}
N -1220 -350 -1220 -90 {lab=amp_ref}
N -1380 -30 -1380 0 {lab=vss}
N -1220 -30 -1220 0 {lab=vss}
N -1460 -190 -1460 -170 {lab=amp_fb}
N -1460 -170 -1380 -170 {lab=amp_fb}
N -1460 -250 -1460 -280 {lab=vdd}
N -1460 -220 -1440 -220 {lab=vss}
N -1500 -220 -1540 -220 {lab=vref}
N -1140 -190 -1140 -170 {lab=amp_ref}
N -1140 -170 -1220 -170 {lab=amp_ref}
N -1140 -250 -1140 -280 {lab=vdd}
N -1140 -220 -1160 -220 {lab=vss}
N -1100 -220 -1060 -220 {lab=vref}
N -1460 -70 -1460 -130 {lab=amp_fb}
N -1460 -130 -1380 -130 {lab=amp_fb}
N -1460 -10 -1460 0 {lab=vss}
N -1140 -70 -1140 -130 {lab=amp_ref}
N -1140 -130 -1220 -130 {lab=amp_ref}
N -1140 -10 -1140 0 {lab=vss}
N -600 -630 -600 -700 {lab=vdd}
N -600 -600 -580 -600 {lab=vdd}
N -580 -600 -580 -700 {lab=vdd}
N -640 -600 -680 -600 {lab=tail_gate}
N -600 -570 -600 -520 {lab=latch_tail}
N -680 -520 -520 -520 {lab=latch_tail}
N -680 -520 -680 -490 {lab=latch_tail}
N -520 -520 -520 -490 {lab=latch_tail}
N -680 -460 -650 -460 {lab=vdd}
N -520 -460 -550 -460 {lab=vdd}
N -720 -460 -760 -460 {lab=amp_fb}
N -480 -460 -440 -460 {lab=amp_ref}
N -680 -430 -680 -350 {lab=node_fb}
N -520 -430 -520 -350 {lab=node_ref}
N -680 -320 -700 -320 {lab=node_fb}
N -700 -320 -700 -380 {lab=node_fb}
N -700 -380 -680 -380 {lab=node_fb}
N -520 -320 -500 -320 {lab=node_ref}
N -500 -320 -500 -380 {lab=node_ref}
N -500 -380 -520 -380 {lab=node_ref}
N -680 -290 -680 -190 {lab=out_fb}
N -520 -290 -520 -190 {lab=out_ref}
N -640 -320 -640 -160 {lab=out_ref}
N -560 -320 -560 -160 {lab=out_fb}
N -680 -250 -560 -250 {lab=out_fb}
N -520 -230 -640 -230 {lab=out_ref}
N -680 -130 -680 0 {lab=vss}
N -680 -160 -700 -160 {lab=vss}
N -700 -160 -700 0 {lab=vss}
N -520 -130 -520 0 {lab=vss}
N -520 -160 -500 -160 {lab=vss}
N -500 -160 -500 0 {lab=vss}
N -780 -190 -780 -210 {lab=out_fb}
N -780 -210 -680 -210 {lab=out_fb}
N -780 -130 -780 0 {lab=vss}
N -780 -160 -760 -160 {lab=vss}
N -760 -160 -760 0 {lab=vss}
N -860 -410 -680 -410 {lab=node_fb}
N -860 -350 -860 -330 {lab=vss}
N -860 -380 -840 -380 {lab=vss}
N -920 -380 -900 -380 {lab=strobe}
N -920 -380 -920 -160 {lab=strobe}
N -920 -160 -820 -160 {lab=strobe}
N -960 -270 -920 -270 {lab=strobe}
N -420 -190 -420 -210 {lab=out_ref}
N -420 -210 -520 -210 {lab=out_ref}
N -420 -130 -420 0 {lab=vss}
N -420 -160 -440 -160 {lab=vss}
N -440 -160 -440 0 {lab=vss}
N -340 -410 -520 -410 {lab=node_ref}
N -340 -350 -340 -330 {lab=vss}
N -340 -380 -360 -380 {lab=vss}
N -280 -380 -300 -380 {lab=strobe}
N -280 -380 -280 -160 {lab=strobe}
N -280 -160 -380 -160 {lab=strobe}
N -280 -270 -240 -270 {lab=strobe}
N -730 -180 -730 -210 {lab=out_fb}
N -730 -120 -730 0 {lab=vss}
N -470 -180 -470 -210 {lab=out_ref}
N -470 -120 -470 0 {lab=vss}
N -780 -390 -780 -410 {lab=node_fb}
N -420 -390 -420 -410 {lab=node_ref}
N -1700 200 560 200 {lab=vdd}
N -1700 700 560 700 {lab=vss}
N -1700 450 -1620 450 {lab=clk_hv}
N -1620 320 -1620 580 {lab=clk_hv}
N -1580 290 -1580 200 {lab=vdd}
N -1580 320 -1560 320 {lab=vdd}
N -1560 320 -1560 200 {lab=vdd}
N -1580 350 -1580 550 {lab=clock_b}
N -1580 610 -1580 700 {lab=vss}
N -1580 580 -1560 580 {lab=vss}
N -1560 580 -1560 700 {lab=vss}
N -1580 450 -1420 450 {lab=clock_b}
N -1420 320 -1420 580 {lab=clock_b}
N -1380 290 -1380 200 {lab=vdd}
N -1380 320 -1360 320 {lab=vdd}
N -1360 320 -1360 200 {lab=vdd}
N -1380 350 -1380 550 {lab=strobe}
N -1380 610 -1380 700 {lab=vss}
N -1380 580 -1360 580 {lab=vss}
N -1360 580 -1360 700 {lab=vss}
N -1380 450 -1220 450 {lab=strobe}
N -1300 490 -1300 450 {lab=strobe}
N -1300 550 -1300 700 {lab=vss}
N -1220 320 -1220 580 {lab=strobe}
N -1180 290 -1180 200 {lab=vdd}
N -1180 320 -1160 320 {lab=vdd}
N -1160 320 -1160 200 {lab=vdd}
N -1180 350 -1180 550 {lab=strobe_b}
N -1180 610 -1180 700 {lab=vss}
N -1180 580 -1160 580 {lab=vss}
N -1160 580 -1160 700 {lab=vss}
N -1180 450 -1020 450 {lab=strobe_b}
N -1020 320 -1020 580 {lab=strobe_b}
N -980 290 -980 200 {lab=vdd}
N -980 320 -960 320 {lab=vdd}
N -960 320 -960 200 {lab=vdd}
N -980 350 -980 550 {lab=tail_gate}
N -980 610 -980 700 {lab=vss}
N -980 580 -960 580 {lab=vss}
N -960 580 -960 700 {lab=vss}
N -980 450 -920 450 {lab=tail_gate}
N -860 400 -820 400 {lab=out_ref}
N -820 320 -820 580 {lab=out_ref}
N -780 290 -780 200 {lab=vdd}
N -780 320 -760 320 {lab=vdd}
N -760 320 -760 200 {lab=vdd}
N -780 350 -780 550 {lab=reset_b}
N -780 610 -780 700 {lab=vss}
N -780 580 -760 580 {lab=vss}
N -760 580 -760 700 {lab=vss}
N -780 450 -720 450 {lab=reset_b}
N -640 400 -580 400 {lab=out_fb}
N -580 320 -580 580 {lab=out_fb}
N -540 290 -540 200 {lab=vdd}
N -540 320 -520 320 {lab=vdd}
N -520 320 -520 200 {lab=vdd}
N -540 350 -540 550 {lab=set_b}
N -540 610 -540 700 {lab=vss}
N -540 580 -520 580 {lab=vss}
N -520 580 -520 700 {lab=vss}
N -540 450 -400 450 {lab=set_b}
N -400 320 -400 620 {lab=set_b}
N -400 320 -380 320 {lab=set_b}
N -400 620 -220 620 {lab=set_b}
N -340 290 -340 200 {lab=vdd}
N -340 320 -320 320 {lab=vdd}
N -320 320 -320 200 {lab=vdd}
N -340 350 -340 400 {lab=state}
N -340 400 -180 400 {lab=state}
N -180 290 -180 200 {lab=vdd}
N -180 320 -200 320 {lab=vdd}
N -200 320 -200 200 {lab=vdd}
N -180 350 -180 470 {lab=state}
N -140 320 -140 500 {lab=state_b}
N -180 500 -200 500 {lab=vss}
N -180 530 -180 590 {lab=set_stack}
N -180 650 -180 700 {lab=vss}
N -180 620 -160 620 {lab=vss}
N -160 620 -160 700 {lab=vss}
N -180 560 -100 560 {lab=set_stack}
N -100 560 -100 590 {lab=set_stack}
N -100 650 -100 700 {lab=vss}
N -260 430 -260 400 {lab=state}
N -180 420 -20 420 {lab=state}
N -140 440 20 440 {lab=state_b}
N 20 440 380 440 {lab=state_b}
N -20 320 -20 500 {lab=state}
N 20 290 20 200 {lab=vdd}
N 20 320 40 320 {lab=vdd}
N 40 320 40 200 {lab=vdd}
N 20 350 20 470 {lab=state_b}
N 20 500 40 500 {lab=vss}
N 20 530 20 590 {lab=reset_stack}
N 20 650 20 700 {lab=vss}
N 20 620 0 620 {lab=vss}
N 0 620 0 700 {lab=vss}
N 60 620 240 620 {lab=reset_b}
N 240 620 240 320 {lab=reset_b}
N 180 290 180 200 {lab=vdd}
N 180 320 160 320 {lab=vdd}
N 160 320 160 200 {lab=vdd}
N 180 350 180 400 {lab=state_b}
N 180 400 20 400 {lab=state_b}
N 220 320 260 320 {lab=reset_b}
N 20 560 -40 560 {lab=reset_stack}
N -40 560 -40 590 {lab=reset_stack}
N -40 650 -40 700 {lab=vss}
N 300 470 300 440 {lab=state_b}
N 300 530 300 700 {lab=vss}
N 380 320 380 580 {lab=state_b}
N 420 290 420 200 {lab=vdd}
N 420 320 440 320 {lab=vdd}
N 440 320 440 200 {lab=vdd}
N 420 350 420 550 {lab=cmp}
N 420 610 420 700 {lab=vss}
N 420 580 440 580 {lab=vss}
N 440 580 440 700 {lab=vss}
N 420 450 560 450 {lab=cmp}
N 500 490 500 450 {lab=cmp}
N 500 550 500 700 {lab=vss}
C {ipin.sym} -1480 -380 0 0 {name=p1 lab=vfb}
C {ipin.sym} -1120 -380 0 1 {name=p2 lab=vref}
C {ipin.sym} -1700 450 0 0 {name=p3 lab=clk_hv}
C {ipin.sym} -1760 -160 0 0 {name=p4 lab=nbias}
C {opin.sym} 560 450 0 0 {name=p5 lab=cmp}
C {iopin.sym} -1760 -700 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1760 0 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -1700 200 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1700 700 0 0 {name=l2 lab=vss}
C {lab_wire.sym} -1500 -540 0 0 {name=l3 lab=mirror}
C {lab_wire.sym} -1340 -410 0 0 {name=l4 lab=tail}
C {lab_wire.sym} -1380 -300 3 0 {name=l5 lab=amp_fb}
C {lab_wire.sym} -1220 -300 3 0 {name=l6 lab=amp_ref}
C {lab_pin.sym} -1460 -280 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -1440 -220 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -1540 -220 0 0 {name=l9 lab=vref}
C {lab_pin.sym} -1140 -280 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -1160 -220 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -1060 -220 0 1 {name=l12 lab=vref}
C {lab_pin.sym} -680 -600 0 0 {name=l13 lab=tail_gate}
C {lab_wire.sym} -560 -520 0 0 {name=l14 lab=latch_tail}
C {lab_pin.sym} -650 -460 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -550 -460 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -760 -460 0 0 {name=l17 lab=amp_fb}
C {lab_pin.sym} -440 -460 0 1 {name=l18 lab=amp_ref}
C {lab_wire.sym} -800 -410 0 0 {name=l19 lab=node_fb}
C {lab_wire.sym} -360 -410 0 0 {name=l20 lab=node_ref}
C {lab_wire.sym} -740 -210 0 0 {name=l21 lab=out_fb}
C {lab_wire.sym} -440 -210 0 0 {name=l22 lab=out_ref}
C {lab_pin.sym} -860 -330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -840 -380 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -960 -270 0 0 {name=l25 lab=strobe}
C {lab_pin.sym} -340 -330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -360 -380 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -240 -270 0 1 {name=l28 lab=strobe}
C {lab_pin.sym} -780 -330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -420 -330 0 0 {name=l30 lab=vss}
C {lab_wire.sym} -1500 450 0 0 {name=l31 lab=clock_b}
C {lab_wire.sym} -1340 450 0 0 {name=l32 lab=strobe}
C {lab_wire.sym} -1100 450 0 0 {name=l33 lab=strobe_b}
C {lab_pin.sym} -920 450 0 1 {name=l34 lab=tail_gate}
C {lab_pin.sym} -860 400 0 0 {name=l35 lab=out_ref}
C {lab_pin.sym} -720 450 0 1 {name=l36 lab=reset_b}
C {lab_pin.sym} -640 400 0 0 {name=l37 lab=out_fb}
C {lab_wire.sym} -460 450 0 0 {name=l38 lab=set_b}
C {lab_wire.sym} -300 400 0 0 {name=l39 lab=state}
C {lab_wire.sym} 100 400 0 0 {name=l40 lab=state_b}
C {lab_pin.sym} -200 500 0 0 {name=l41 lab=vss}
C {lab_wire.sym} -120 560 0 0 {name=l42 lab=set_stack}
C {lab_pin.sym} -260 490 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 40 500 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 260 320 0 1 {name=l46 lab=reset_b}
C {lab_wire.sym} 0 560 0 0 {name=l47 lab=reset_stack}
C {sg13g2_pr/sg13_hv_nmos.sym} -1680 -160 0 0 {name=M1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {bias unit, 1 uA} -1740 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1640 -600 0 1 {name=M2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {mirror diode,
long for matching} -1760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -600 0 0 {name=M3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {tail unit, 1 uA} -1500 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1240 -600 0 0 {name=M4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {tail unit, 1 uA} -1340 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -380 0 0 {name=M5
l=2u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {input pair, 60 um2, 0.8 mV
sigma, weak inversion} -1560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -380 0 1 {name=M6
l=2u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {input pair, 60 um2, 0.8 mV
sigma, weak inversion} -1180 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1380 -60 0 0 {name=R1
w=0.5e-6
l=368e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {load, 1.2 MOhm,
gain about 20 at tt} -1360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1220 -60 0 0 {name=R2
w=0.5e-6
l=368e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {load, 1.2 MOhm,
gain about 20 at tt} -1200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1480 -220 0 0 {name=M40
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {clamp, off near balance,
holds a low output above vss} -1620 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1120 -220 0 1 {name=M41
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {clamp, off near balance,
holds a low output above vss} -1120 -330 0 0 0.2 0.2 {}
C {capa.sym} -1460 -40 0 0 {name=C8
m=1
value=2f
footprint=none
device=wire_estimate}
T {estimate, wire load} -1580 -60 0 0 0.2 0.2 {}
C {capa.sym} -1140 -40 0 0 {name=C9
m=1
value=2f
footprint=none
device=wire_estimate}
T {estimate, wire load} -1110 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -600 0 0 {name=M15
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {weak tail, low input overdrive,
low latch offset} -540 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -460 0 0 {name=M16
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {latch input, 2 um2, body
effect lowers its overdrive} -950 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -460 0 1 {name=M17
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {latch input, 2 um2, body
effect lowers its overdrive} -420 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -320 0 1 {name=M18
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -540 -320 0 0 {name=M19
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {M18 M19 regeneration pair,
small coupling, own well} -660 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 -160 0 1 {name=M20
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 -160 0 0 {name=M21
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {M20 M21 regeneration
pair, small coupling} -660 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -160 0 0 {name=M22
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {reset switch, minimum,
little charge injection} -940 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -160 0 1 {name=M23
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {reset switch, minimum,
little charge injection} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -880 -380 0 0 {name=M24
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {reset switch, minimum,
little charge injection} -1000 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -380 0 1 {name=M25
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {reset switch, minimum,
little charge injection} -380 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -730 -150 0 0 {name=C2
model=cap_cmim
w=2.2e-6
l=2.2e-6
m=1
spiceprefix=X}
T {holds out_fb against
coupling at reset, matched} -960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -470 -150 0 0 {name=C3
model=cap_cmim
w=2.2e-6
l=2.2e-6
m=1
spiceprefix=X}
T {holds out_ref against
coupling at reset, matched} -400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -780 -360 0 0 {name=C11
model=cap_cmim
w=2e-6
l=2e-6
m=1
spiceprefix=X}
T {holds node_fb above -0.1 V as
the tail turns on, matched} -1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -420 -360 0 0 {name=C12
model=cap_cmim
w=2e-6
l=2e-6
m=1
spiceprefix=X}
T {holds node_ref above -0.1 V as
the tail turns on, matched} -380 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 320 0 0 {name=M7
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {light load
on clk_hv} -1700 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 580 0 0 {name=M8
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {light load
on clk_hv} -1700 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 320 0 0 {name=M9
l=1.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {long, slow strobe rise keeps the
latch outputs above -0.1 V} -1520 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1400 580 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {with C1, edges
of about 0.5 ns} -1500 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1300 520 0 0 {name=C1
model=cap_cmim
w=3.6e-6
l=3.6e-6
m=1
spiceprefix=X}
T {slows strobe, less
injection and coupling} -1290 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 320 0 0 {name=M11
l=1u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {weak, rises once
strobe is near zero} -1290 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 580 0 0 {name=M12
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {stronger, threshold near
the NMOS threshold} -1150 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 320 0 0 {name=M13
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {drives the latch tail,
loads strobe_b} -1080 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 580 0 0 {name=M14
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {long, the tail turns
on over about 0.2 ns} -980 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 320 0 0 {name=M28
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {buffer, light
latch load} -880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 580 0 0 {name=M29
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {buffer, light
latch load} -860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 320 0 0 {name=M26
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {buffer, light
latch load} -640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 580 0 0 {name=M27
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {buffer, light
latch load} -620 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 320 0 0 {name=M30
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 320 0 1 {name=M31
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {NAND pull-ups,
minimum length} -320 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 500 0 1 {name=M33
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 620 0 0 {name=M32
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {NAND pull-downs,
stacked} -340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 620 0 0 {name=C6
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
T {C6 holds the stack node within
0.1 V of vss once both
devices are off} -300 715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 460 0 0 {name=C4
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
T {holds state
against coupling} -380 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M35
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 320 0 1 {name=M34
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {NAND pull-ups,
minimum length} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M37
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 620 0 1 {name=M36
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {NAND pull-downs,
stacked} 80 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -40 620 0 0 {name=C7
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
T {C7 holds the stack node within
0.1 V of vss once both
devices are off} -60 715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C5
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
T {holds state_b
against coupling} 250 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=M38
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
T {drives level_down
and wire} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 580 0 0 {name=M39
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
T {drives level_down
and wire} 460 620 0 0 0.2 0.2 {}
C {capa.sym} 500 520 0 0 {name=C10
m=1
value=5f
footprint=none
device=wire_estimate}
T {estimate,
wire load} 530 500 0 0 0.2 0.2 {}
