comparator offset by bisection of the divider input, decision time and supply current

* tighter than the configuration's reltol=3e-4, because a bisection step can land within a few uV of
* the trip point, and the latch then sits balanced for about 5 ns after its strobe. At 3e-4 and at 1e-4
* such a step stops with a time step too small (reported at nbias) in about one run in 30
.options reltol=5e-5

vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* the comparator has its own supply source so that its current can be read
vcomparator vdd_comparator 0 {vdd}

* bias, the unit diode fed with 1 ua and the 50 ff that the bias cell puts on nbias
* without the capacitor about one run in 30 stops with a time step too small at nbias under reltol=3e-4 rshunt=1e12
ibias vdd nbias dc 1u
xbias nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
cbias nbias 0 50f

* reference through its source impedance
vreference reference_drive 0 dc 1.2
rreference reference_drive vref 10k

* divider input, a searched level plus a step for the decision time
vvout vout step dc 6
vstep step 0 dc 0 pulse(0 0 60n 1n 1n 299n 1u)
xdivider vout vfb tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 vdd 0 divider

* trim code 8
vhigh trim_high 0 {vdd}
rtap0 0 tap0 200
rtap1 0 tap1 200
rtap2 0 tap2 200
rtap3 trim_high tap3 200
rtapb0 trim_high tapb0 200
rtapb1 trim_high tapb1 200
rtapb2 trim_high tapb2 200
rtapb3 0 tapb3 200

* clock, falling edges at 50, 150 and 250 ns
vclock clock_drive 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclock clock_drive clk_hv 200

xdut vfb vref clk_hv nbias cmp vdd_comparator 0 comparator
xload cmp cmp_core vdd_core 0 level_down

.control
set num_threads=1
option noinit
save cmp vfb vref clk_hv vcomparator#branch
setplot const
let supply = @vsupply[dc]
let half = supply / 2
let bottom = 5.9
let top = 6.1
let low = bottom
let high = top

* results live in the constant plot, because every run below is destroyed after use
let ratio = 0
let reference = 0
let idle = 0
let clocked = 0
let trip = 0
let offset_mv = 0
let idd_ua = 0
let idd_clocked_ua = 0
let overdrive = 0
let lower = 0
let swing = 0
let decision_rise_ns = 0
let decision_fall_ns = 0
let decision_ns = 0

* bisection of vout, two decisions a step, the second read while held in the clock high phase
* kickback moves vfb and vref for a few ns after each edge, so their dc values are averages over a whole period
let step = 0
while step < 11
  let middle = (low + high) / 2
  alter vvout dc = middle
  tran 1n 240n
  meas tran decision find v(cmp) at=240n
  if step = 0
    meas tran feedback_first avg v(vfb) from=140n to=240n
    meas tran reference_first avg v(vref) from=140n to=240n
    meas tran idle_first avg i(vcomparator) from=220n to=240n
    meas tran clocked_first avg i(vcomparator) from=140n to=240n
    let ratio = feedback_first / middle
    let reference = reference_first
    let idle = idle_first
    let clocked = clocked_first
  end
  if decision > half
    let high = middle
  else
    let low = middle
  end
  destroy $curplot
  let step = step + 1
end

* a search that never turned has its trip point outside the interval
let trip = (low + high) / 2
let offset_mv = (ratio * trip - reference) * 1000
let idd_ua = -idle * 1e6
let idd_clocked_ua = -clocked * 1e6
if low > bottom
  if high < top
    echo "offset_mv = $&offset_mv"
  else
    echo "search: cmp never high, offset above the interval"
  end
else
  echo "search: cmp never low, offset below the interval"
end
echo "idd_ua = $&idd_ua"
echo "idd_clocked_ua = $&idd_clocked_ua"

* decision at 1 mv overdrive from a settled preamplifier, the clock period stretched to 300 ns
* below the trip point until 60 ns, above until 360 ns, below again, decisions at 50, 350 and 650 ns
let overdrive = 1e-3 / ratio
let lower = trip - overdrive
let swing = 2 * overdrive
alter vvout dc = lower
alter @vstep[pulse] = [ 0 $&swing 60n 1n 1n 299n 1u ]
alter @vclock[pulse] = [ $&supply 0 50n 1n 1n 49n 300n ]
tran 0.5n 700n
meas tran clock_second when v(clk_hv)=$&half fall=2
meas tran clock_third when v(clk_hv)=$&half fall=3
meas tran output_rise when v(cmp)=$&half rise=1 td=300n
meas tran output_fall when v(cmp)=$&half fall=1 td=600n
let decision_rise_ns = (output_rise - clock_second) * 1e9
let decision_fall_ns = (output_fall - clock_third) * 1e9
let decision_ns = decision_rise_ns
if decision_fall_ns > decision_rise_ns
  let decision_ns = decision_fall_ns
end
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_ns = $&decision_ns"
.endc
.end
