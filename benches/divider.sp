divider ratio, trim steps, current and ripple tracking

vsupply vdd 0 {vdd}
vvout vout 0 dc 6 pwl(0 6 100n 6 101n 6.05)
xdut vout vfb tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 vdd 0 divider

* trim bits at vdd levels through a logic source impedance
vtap0 tapdrive0 0 dc 0
vtap1 tapdrive1 0 dc 0
vtap2 tapdrive2 0 dc 0
vtap3 tapdrive3 0 dc 0
vtapb0 tapbdrive0 0 dc 0
vtapb1 tapbdrive1 0 dc 0
vtapb2 tapbdrive2 0 dc 0
vtapb3 tapbdrive3 0 dc 0
rtap0 tapdrive0 tap0 200
rtap1 tapdrive1 tap1 200
rtap2 tapdrive2 tap2 200
rtap3 tapdrive3 tap3 200
rtapb0 tapbdrive0 tapb0 200
rtapb1 tapbdrive1 tapb1 200
rtapb2 tapbdrive2 tapb2 200
rtapb3 tapbdrive3 tapb3 200

* the comparator itself on vfb, clocked and biased as in the comparator bench
* its input capacitance changes with the corner and with vfb against vref, so no fixed capacitor
* stands in for it. each instant read below comes 36 ns or more after a clock edge, when the
* kickback has died away
vreference reference_drive 0 dc 1.2
rreference reference_drive vref 10k
ibias vdd nbias dc 1u
xbias nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
cbias nbias 0 50f
vclock clock_drive 0 pulse({vdd} 0 62n 1n 1n 49n 100n)
rclock clock_drive clk_hv 200
xcomparator vfb vref clk_hv nbias cmp vdd 0 comparator

.control
set num_threads=1
save vout vfb vvout#branch
setplot const
let high = @vsupply[dc]
let ratio = vector(16) * 0
let current = 0

* sweep of the trim code
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level = bit0 * high
  alter vtap0 dc = level
  let level = (1 - bit0) * high
  alter vtapb0 dc = level
  let level = bit1 * high
  alter vtap1 dc = level
  let level = (1 - bit1) * high
  alter vtapb1 dc = level
  let level = bit2 * high
  alter vtap2 dc = level
  let level = (1 - bit2) * high
  alter vtapb2 dc = level
  let level = bit3 * high
  alter vtap3 dc = level
  let level = (1 - bit3) * high
  alter vtapb3 dc = level
  op
  let ratio[code] = v(vfb) / v(vout)
  if code = 8
    let current = -i(vvout)
  end
  destroy $curplot
  let code = code + 1
end

* figures of the sweep
let ratio_mid = ratio[8]
let step_pct = (ratio[15] - ratio[0]) / 15 / ratio_mid * 100
let range_low_pct = (ratio[0] / ratio_mid - 1) * 100
let range_high_pct = (ratio[15] / ratio_mid - 1) * 100
let idiv_ua = current * 1e6
let steps = (ratio[1,15] - ratio[0,14]) / ratio_mid * 100
let step_least_pct = vecmin(steps)
let step_most_pct = vecmax(steps)
echo "ratio_mid = $&ratio_mid"
echo "step_pct = $&step_pct"
echo "step_least_pct = $&step_least_pct"
echo "step_most_pct = $&step_most_pct"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "idiv_ua = $&idiv_ua"

* ripple tracking at code 8, a 50 mV output step
let level = high
alter vtap3 dc = level
alter vtapb0 dc = level
alter vtapb1 dc = level
alter vtapb2 dc = level
let level = 0
alter vtapb3 dc = level
alter vtap0 dc = level
alter vtap1 dc = level
alter vtap2 dc = level
tran 0.1n 300n
meas tran before find v(vfb) at=99n
meas tran after10 find v(vfb) at=110n
meas tran after50 find v(vfb) at=150n
let ideal = ratio_mid * 0.05
let lag10_pct = ((after10 - before) / ideal - 1) * 100
let lag50_pct = ((after50 - before) / ideal - 1) * 100
echo "lag10_pct = $&lag10_pct"
echo "lag50_pct = $&lag50_pct"
.endc
.end
