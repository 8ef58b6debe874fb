doubler halves bench: charge that each half delivers per event into fixed input and output levels
.param vp=2.7 vo=4.4 d=4n per=200n
vin_src vin 0 {vp}
vout_src vout 0 {vo}

* plates and boost phases at vpump swing with the driver's edges, strobes at vdd swing, in phase_gen's order
vbp_a bp_a 0 pulse(0 {vp} {d} 5n 10n {per/2+d-5n} {per})
vbp_b bp_b 0 pulse({vp} 0 {2*d} 10n 5n {per/2-d-10n} {per})
vg3 g3 0 pulse(0 {vp} 0 2n 2n {per/2+5*d-2n} {per})
vg4 g4 0 pulse({vp} 0 {5*d} 2n 2n {per/2-5*d-2n} {per})
vg5 g5 0 pulse({vdd} 0 {per/2+3*d} 1n 1n {d-1n} {per})
vg6 g6 0 pulse({vdd} 0 {3*d} 1n 1n {d-1n} {per})
xdut vin vout bp_a bp_b g3 g4 g5 g6 0 doubler

.control
set num_threads=1
save vout_src#branch
tran 50p 610n

let q_a1 = 1
let q_a2 = 1
let q_b1 = 1
let q_b2 = 1
meas tran q_a1 integ vout_src#branch from=202n to=302n
meas tran q_b1 integ vout_src#branch from=302n to=402n
meas tran q_a2 integ vout_src#branch from=402n to=502n
meas tran q_b2 integ vout_src#branch from=502n to=602n

* every event must deliver some charge
if q_a1 > 0 & q_a2 > 0 & q_b1 > 0 & q_b2 > 0
  let q_a_pc = q_a2*1e12
  let q_b_pc = q_b2*1e12
  let q_a_settle_pct = 100*(q_a2 - q_a1)/q_a2
  let q_imbalance_pct = 200*abs(q_a2 - q_b2)/abs(q_a2 + q_b2)
  print q_a_pc q_b_pc q_a_settle_pct q_imbalance_pct
else
  echo "doubler_halves: an event delivered no charge"
end
.endc
.end
