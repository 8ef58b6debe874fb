* pump: two doubler stages on the pump rail, with their drivers
* the vmid reservoir is twice a fly capacitor, so stage 1 cannot run ahead of vout within an event
* the reset strobes p5 and p6 come straight from phase_gen at vdd swing

.subckt pump p1 p2 p3 p4 p5 p6 vpump vmid vout vss
xdrive p1 p2 p3 p4 bp_a bp_b g3 g4 vpump vss driver
xstage1 vpump vmid bp_a bp_b g3 g4 p5 p6 vss doubler
xstage2 vmid vout bp_a bp_b g3 g4 p5 p6 vss doubler
xreservoir vmid vss cap_cmim w=90e-6 l=90e-6 m=1
.ends pump
