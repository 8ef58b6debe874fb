comparator terminal pairs with vfb held at 0 V, near vref and above vref

* the stress row's supply at every corner
vsupply vdd 0 3.6
vcore vdd_core 0 {vdd_core}

* bias, the unit diode fed with 1 ua and the 50 ff that the bias cell puts on nbias
ibias vdd nbias dc 1u
xbias nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
cbias nbias 0 50f

* reference through its source impedance
vreference reference_drive 0 dc 1.2
rreference reference_drive vref 10k

* output 10 mV either side of 6 V for 12 clocks, 10% high for 6 clocks, then at 0 V for 15 clocks
* (start-up and the time off), in this order because vfb takes microseconds to settle after a step from 0 V
vvout vout 0 pwl(0 6.01 0.3u 6.01 0.31u 5.99 0.6u 5.99 0.61u 6.01 0.9u 6.01 0.91u 5.99 1.2u 5.99
+ 1.21u 6.6 1.8u 6.6 1.81u 0)
xdivider vout vfb tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 vdd 0 divider

* trim code 8
vhigh trim_high 0 3.6
rtap0 0 tap0 200
rtap1 0 tap1 200
rtap2 0 tap2 200
rtap3 trim_high tap3 200
rtapb0 trim_high tapb0 200
rtapb1 trim_high tapb1 200
rtapb2 trim_high tapb2 200
rtapb3 0 tapb3 200

* core clock through its level shifter, as in the whole circuit
vclock clock_core 0 pulse(0 {vdd_core} 50n 0.5n 0.5n 49.5n 100n)
rclock clock_core clk 200
xshift clk clk_hv clk_hv_b vdd_core vdd 0 level_up

xdut vfb vref clk_hv nbias cmp vdd 0 comparator
xload cmp cmp_core vdd_core 0 level_down

.control
set num_threads=1
save vdd vfb vref clk_hv nbias cmp
save xdut.mirror xdut.tail xdut.amp_fb xdut.amp_ref xdut.clock_b xdut.strobe xdut.strobe_b
save xdut.tail_gate xdut.latch_tail xdut.node_fb xdut.node_ref xdut.out_fb xdut.out_ref
save xdut.set_b xdut.reset_b xdut.state xdut.state_b xdut.set_stack xdut.reset_stack
tran 0.1n 3.3u 0 1n

* decisions near vref, the first two after each change of the input, the first following an opposite decision
* the input changes on a falling clock edge, so the first clean decision is one clock later
let half = @vsupply[dc] / 2
let wrong = 0
let segment = 0
while segment < 4
  let expected = 1 - segment + 2 * floor(segment / 2)
  let first = segment * 0.3u + 0.19u
  let second = segment * 0.3u + 0.29u
  meas tran decision_first find v(cmp) at=$&first
  meas tran decision_second find v(cmp) at=$&second
  let wrong = wrong + ((decision_first gt half) ne expected) + ((decision_second gt half) ne expected)
  let segment = segment + 1
end
meas tran decision_high find v(cmp) at=1.79u
meas tran decision_low find v(cmp) at=3.29u
let wrong = wrong + (decision_high lt half) + (decision_low gt half)
echo "decisions_wrong = $&wrong"
write comparator_stress.raw
.endc
.end
