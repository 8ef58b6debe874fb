delay_cell bench: rise and fall delay, charge per cycle and idle current
vdd vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
ibias vdd nbias dc 1u
xdiode nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

* two pulses, then the input rests low
vin in_src 0 pwl(0 0 10n 0 10.5n {vdd} 60n {vdd} 60.5n 0 110n 0 110.5n {vdd} 160n {vdd} 160.5n 0)
rin in_src in 200

* the middle cell is measured; each output selects one pass gate and is passed by another into a
* phase driver, as inside phase_gen
x1 in in_b d1 nbias vdd 0 delay_cell
xs1 d1 d1_b low ps1 vdd 0 pg_pass
xp1 vdd 0 d1 pd1 vdd 0 pg_pass
xo1 pd1 po1 vdd 0 pg_drv
x2 d1 d1_b d2 nbias vdd_cell 0 delay_cell
xs2 d2 d2_b low ps2 vdd 0 pg_pass
xp2 vdd 0 d2 pd2 vdd 0 pg_pass
xo2 pd2 po2 vdd 0 pg_drv
x3 d2 d2_b d3 nbias vdd 0 delay_cell
vlow low 0 0

.control
set num_threads=1
save vdd d1 d2 vcell#branch
tran 0.05n 300n

let half = v(vdd)[0]/2
let rise_in = -1
let rise_out = -1
let fall_in = -1
let fall_out = -1
let charge = 1
let idle = 1
meas tran rise_in when v(d1)=half rise=2
meas tran rise_out when v(d2)=half rise=2
meas tran fall_in when v(d1)=half fall=2
meas tran fall_out when v(d2)=half fall=2
meas tran charge integ vcell#branch from=100n to=200n
meas tran idle avg vcell#branch from=220n to=300n

if rise_in > 0 & rise_out > rise_in & fall_in > 0 & fall_out > fall_in & charge < 0 & idle < 1
  let delay_rise_ns = (rise_out - rise_in)*1e9
  let delay_fall_ns = (fall_out - fall_in)*1e9
  let delay_ns = (delay_rise_ns + delay_fall_ns)/2
  let charge_fc = -charge*1e15
  let idle_na = -idle*1e9
  print delay_ns delay_rise_ns delay_fall_ns charge_fc idle_na
else
  echo "delay_cell: a measurement failed"
end
.endc
.end
