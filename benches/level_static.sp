static trim shifters driving the divider taps, tap levels and ratios over every trim code

vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}
vvout vout 0 dc 6
xdivider vout vfb tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 vdd 0 divider

* trim bits at core levels through a logic source impedance
vtrim0 trimdrive0 0 dc 0
vtrim1 trimdrive1 0 dc 0
vtrim2 trimdrive2 0 dc 0
vtrim3 trimdrive3 0 dc 0
rtrim0 trimdrive0 trim0 200
rtrim1 trimdrive1 trim1 200
rtrim2 trimdrive2 trim2 200
rtrim3 trimdrive3 trim3 200
xshift0 trim0 tap0 tapb0 vdd_core vdd 0 level_static
xshift1 trim1 tap1 tapb1 vdd_core vdd 0 level_static
xshift2 trim2 tap2 tapb2 vdd_core vdd 0 level_static
xshift3 trim3 tap3 tapb3 vdd_core vdd 0 level_static

* comparator input
cinput vfb 0 50f

.control
set num_threads=1
setplot const
let high = @vsupply[dc]
let core = @vcore[dc]
let ratio = vector(16) * 0
let error = 0
let current = 0

* sweep of the trim code, each tap against the rail that its bit selects
let code = 0
while code < 16
  let bits = vector(4)
  let bits[0] = code - 2 * floor(code / 2)
  let bits[1] = floor(code / 2) - 2 * floor(code / 4)
  let bits[2] = floor(code / 4) - 2 * floor(code / 8)
  let bits[3] = floor(code / 8)
  let level = bits[0] * core
  alter vtrim0 dc = level
  let level = bits[1] * core
  alter vtrim1 dc = level
  let level = bits[2] * core
  alter vtrim2 dc = level
  let level = bits[3] * core
  alter vtrim3 dc = level
  op
  let ratio[code] = v(vfb) / v(vout)
  let taps = vector(4)
  let taps[0] = v(tap0)
  let taps[1] = v(tap1)
  let taps[2] = v(tap2)
  let taps[3] = v(tap3)
  let complements = vector(4)
  let complements[0] = v(tapb0)
  let complements[1] = v(tapb1)
  let complements[2] = v(tapb2)
  let complements[3] = v(tapb3)
  let worst = vecmax(abs(taps - bits * high))
  if worst gt error
    let error = worst
  end
  let worst = vecmax(abs(complements - (1 - bits) * high))
  if worst gt error
    let error = worst
  end
  if code = 8
    let current = -i(vvout)
  end
  destroy $curplot
  let code = code + 1
end

let ratio_mid = ratio[8]
let step_pct = (ratio[15] - ratio[0]) / 15 / ratio_mid * 100
let range_low_pct = (ratio[0] / ratio_mid - 1) * 100
let range_high_pct = (ratio[15] / ratio_mid - 1) * 100
let tap_error_mv = error * 1000
echo "ratio_mid = $&ratio_mid"
echo "step_pct = $&step_pct"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "tap_error_mv = $&tap_error_mv"

* bit 0, which loads each output with eight tap switches, flips both ways against a fully-on pull-up
alter vtrim0 pulse = [ 0 $&core 10n 0.5n 0.5n 100n 200n ]
tran 0.05n 220n
let half = high / 2
meas tran rise_delay trig v(trim0) val=$&core/2 rise=1 targ v(tap0) val=$&half rise=1
meas tran fall_delay trig v(trim0) val=$&core/2 fall=1 targ v(tap0) val=$&half fall=1
meas tran rise_b_delay trig v(trim0) val=$&core/2 fall=1 targ v(tapb0) val=$&half rise=1
meas tran fall_b_delay trig v(trim0) val=$&core/2 rise=1 targ v(tapb0) val=$&half fall=1
meas tran tap_high find v(tap0) at=105n
meas tran tap_low find v(tap0) at=205n
let delays = vector(4)
let delays[0] = rise_delay
let delays[1] = fall_delay
let delays[2] = rise_b_delay
let delays[3] = fall_b_delay
let flip_ns = vecmax(delays) * 1e9
let settled_mv = abs(tap_high - high) * 1000
if abs(tap_low) * 1000 gt settled_mv
  let settled_mv = abs(tap_low) * 1000
end
echo "flip_ns = $&flip_ns"
echo "settled_mv = $&settled_mv"
.endc
.end
