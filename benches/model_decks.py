"""Decks of the model bench: one Monte Carlo sample of the divider and comparator, and the noise runs."""

SAMPLE = """divider ratio at every trim code, preamplifier operating point and comparator offset of one sample
{header}
* tighter than the configuration's reltol=3e-4, as in the comparator bench, so that a search step that
* lands on the trip point resolves
.options reltol=5e-5
.include {netlist}

vsupply vdd 0 {{vdd}}
vcore vdd_core 0 {{vdd_core}}

* bias, the unit diode fed with 1 ua and the 50 ff of the bias cell
ibias vdd nbias dc 1u
xbias nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
cbias nbias 0 50f

vreference reference_drive 0 dc 1.2
rreference reference_drive vref 10k

vvout vout 0 dc 6
xdivider vout vfb tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 vdd 0 divider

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

* clock, falling edges at 50 and 150 ns
vclock clock_drive 0 pulse({{vdd}} 0 50n 1n 1n 49n 100n)
rclock clock_drive clk_hv 200

xcmp vfb vref clk_hv nbias cmp vdd 0 comparator
xload cmp cmp_core vdd_core 0 level_down

.control
set num_threads=1
option noinit
save vout vfb vref cmp xcmp.amp_fb xcmp.amp_ref vvout#branch
setplot const
let high = @vsupply[dc]
let half = high / 2
let ratio = vector(16) * 0
let current = 0
let offset = 0
let feedback = 0
let difference = 0
let slope = 0
let estimate = 0
let ratio_tran = 0
let reference = 0
let offset_uv = 0
let low = 0
let top = 0
let middle = 0

* divider ratio at every code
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

* ratios in ppm of the nominal fifth, because echo keeps six digits
let idiv_na = current * 1e9
echo "idiv_na = $&idiv_na"
let code = 0
while code < 16
  let ppm = (ratio[code] * 5 - 1) * 1e6
  echo "ratio_ppm_$&code = $&ppm"
  let code = code + 1
end

* preamplifier balance at code 8, two points 1 mv apart at vfb
let level = 0
alter vtap0 dc = level
alter vtap1 dc = level
alter vtap2 dc = level
alter vtapb3 dc = level
let level = high
alter vtapb0 dc = level
alter vtapb1 dc = level
alter vtapb2 dc = level
alter vtap3 dc = level
let point = 1.2 / ratio[8]
alter vvout dc = point
op
let offset = v(vfb) - v(vref)
let difference = v(xcmp.amp_fb) - v(xcmp.amp_ref)
destroy $curplot
let point = point + 1e-3 / ratio[8]
alter vvout dc = point
op
let feedback = v(vfb) - v(vref)
let slope = (v(xcmp.amp_fb) - v(xcmp.amp_ref) - difference) / (feedback - offset)
destroy $curplot
let preamp_offset_uv = (offset - difference / slope) * 1e6
let preamp_gain = -slope
echo "preamp_offset_uv = $&preamp_offset_uv"
echo "preamp_gain = $&preamp_gain"

* bisection of vout about the offset that the preamplifier and the given latch offset predict,
* two decisions a step as in the comparator bench, the second read 50 ns after its edge
* the step is held to 0.5 ns, because without it sample 7 at slow_cold stopped with a time step
* too small at nbias 5 ns after a falling edge, as comparator bench runs have
let estimate = (1.2 + preamp_offset_uv * 1e-6 + ({latch}) / preamp_gain) / ratio[8]
let low = estimate - {span} / ratio[8]
let top = estimate + {span} / ratio[8]
let bottom = low
let ceiling = top
let step = 0
while step < {steps}
  let middle = (low + top) / 2
  alter vvout dc = middle
  tran 1n 200n 0 0.5n
  meas tran decision find v(cmp) at=200n
  if step = 0
    meas tran feedback_first avg v(vfb) from=100n to=200n
    meas tran reference_first avg v(vref) from=100n to=200n
    let ratio_tran = feedback_first / middle
    let reference = reference_first
  end
  if decision > half
    let top = middle
  else
    let low = middle
  end
  destroy $curplot
  let step = step + 1
end
let offset_uv = (ratio_tran * (low + top) / 2 - reference) * 1e6
if low > bottom
  if top < ceiling
    echo "offset_uv = $&offset_uv"
  else
    echo "search: cmp never high"
  end
else
  echo "search: cmp never low"
end
.endc
.end
"""

DIVIDER_NOISE = """output noise density of the divider at vfb, trim code 8
{header}
.include {netlist}

vsupply vdd 0 {{vdd}}
vvout vout 0 dc 6 ac 1
xdivider vout vfb tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 vdd 0 divider
vhigh trim_high 0 {{vdd}}
rtap0 0 tap0 200
rtap1 0 tap1 200
rtap2 0 tap2 200
rtap3 trim_high tap3 200
rtapb0 trim_high tapb0 200
rtapb1 trim_high tapb1 200
rtapb2 trim_high tapb2 200
rtapb3 0 tapb3 200

* the preamplifier's input pair as the divider's load, held in its balanced state
vreference reference_drive 0 dc 1.2
rreference reference_drive vref 10k
ibias vdd nbias dc 1u
xbias nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
cbias nbias 0 50f
vclock clock_drive 0 dc {{vdd}}
rclock clock_drive clk_hv 200
xcmp vfb vref clk_hv nbias cmp vdd 0 comparator

.control
set num_threads=1
noise v(vfb) vvout dec 20 1 10G
setplot noise1
wrdata {output} onoise_spectrum
.endc
.end
"""

PREAMP_NOISE = """preamplifier output noise and gain, vfb held at vref through 200 ohm
{header}
.include {netlist}

vsupply vdd 0 {{vdd}}
ibias vdd nbias dc 1u
xbias nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
cbias nbias 0 50f

* vfb from a 200 ohm source, vref from its 10 kohm source; both resistors are noiseless
* because their noise belongs to the divider and the reference, not to the preamplifier
vreference reference_drive 0 dc 1.2
rreference reference_drive vref 10k noisy=0
vfeedback feedback_drive 0 dc 1.2 ac 1
rfeedback feedback_drive vfb 200 noisy=0

* clock high, the latch in reset as between decisions
vclock clock_drive 0 dc {{vdd}}
rclock clock_drive clk_hv 200
xcmp vfb vref clk_hv nbias cmp vdd 0 comparator

.control
set num_threads=1
noise v(xcmp.amp_fb, xcmp.amp_ref) vfeedback dec 20 1 10G
setplot noise1
wrdata {output} onoise_spectrum inoise_spectrum
.endc
.end
"""

RAIL_NOISE = """output noise density of the pump rail at vpump, in regulation with the drivers as load
{header}
.include {netlist}

vsupply vdd 0 {{vdd}}
ibias vdd nbias dc 1u
xbias nbias 0 bias
vreference reference_drive 0 dc 1.2
rreference reference_drive vref 10k noisy=0

* vfb at its regulated level from the divider's tap, about 0.8 mohm
vfeedback feedback_drive 0 dc 1.2 ac 1
rfeedback feedback_drive vfb 800k noisy=0

xrail vref vfb nbias vpump vpump vdd 0 rail
xdrive vdd 0 vdd 0 bp_a bp_b g3 g4 vpump 0 driver
cplate_a bp_a 0 6p
cplate_b bp_b 0 6p

* the pump's mean input current in regulation
iload vpump 0 dc {load}

.control
set num_threads=1
op
let vpump_v = v(vpump)
echo "vpump_v = $&vpump_v"
destroy $curplot
noise v(vpump) vfeedback dec 20 1 10G
setplot noise1
wrdata {output} onoise_spectrum
.endc
.end
"""
