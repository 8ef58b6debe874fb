level shifter delays, up into 30 ff and down into 10 ff

vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* core input through a logic source impedance
vinput input_drive 0 pulse(0 {vdd_core} 10n 0.5n 0.5n 20n 40n)
rinput input_drive in 200

xdut in out out_b vdd_core vdd 0 level_up
cout out 0 30f
coutb out_b 0 30f

* vdd-swing input of the down shifter
vdown down_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 20n 40n)
rdown down_drive down_in 200
xdown down_in down_out vdd_core 0 level_down
cdown down_out 0 10f

.control
set num_threads=1
option noinit
save in out out_b down_in down_out vsupply#branch
setplot const
let half = @vsupply[dc] / 2
let half_core = @vcore[dc] / 2
let delay_ns = 0
let down_delay_ns = 0
tran 0.02n 60n
meas tran out_rise trig v(in) val=$&half_core rise=1 targ v(out) val=$&half rise=1
meas tran out_fall trig v(in) val=$&half_core fall=1 targ v(out) val=$&half fall=1
meas tran outb_fall trig v(in) val=$&half_core rise=1 targ v(out_b) val=$&half fall=1
meas tran outb_rise trig v(in) val=$&half_core fall=1 targ v(out_b) val=$&half rise=1
meas tran idle avg i(vsupply) from=25n to=30n
let delays = vector(4)
let delays[0] = out_rise
let delays[1] = out_fall
let delays[2] = outb_fall
let delays[3] = outb_rise
let delay_ns = vecmax(delays) * 1e9
let idle_na = -idle * 1e9
meas tran down_rise trig v(down_in) val=$&half rise=1 targ v(down_out) val=$&half_core rise=1
meas tran down_fall trig v(down_in) val=$&half fall=1 targ v(down_out) val=$&half_core fall=1
let down_delay_ns = down_rise * 1e9
if down_fall > down_rise
  let down_delay_ns = down_fall * 1e9
end
echo "delay_ns = $&delay_ns"
echo "idle_na = $&idle_na"
echo "down_delay_ns = $&down_delay_ns"
.endc
.end
