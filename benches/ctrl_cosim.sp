ullboost_ctrl through d_cosim between bridges, soft-start, hand-over, regulation and disable

.param vc={vdd_core}
.csparam vc={vc}

* supplies and stimuli
* rising clock edges at 50 ns + k 100 ns, falling edges at k 100 ns
vclk clk_src 0 pulse(0 {vc} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 200
cclk clk 0 20f

* en rises at 0.5 us and falls at 4.33 us, mid clock
ven en_src 0 pwl(0 0 500n 0 500.5n {vc} 4330n {vc} 4330.5n 0)
ren en_src en 200
cen en 0 20f

* comparator decisions follow falling edges by 10 ns
* high at 3.01 us, low at 3.41 us, high again from 3.61 us
vcmp cmp_src 0 pwl(0 0 3010n 0 3010.5n {vc} 3410n {vc} 3410.5n 0 3610n 0 3610.5n {vc})
rcmp cmp_src cmp 200
ccmp cmp 0 20f

* bridges and controller
* din = {cmp, en, clk} and dout = {en_sync, ready, toggle1, toggle0}, most significant bit first
aadc [cmp en clk] [cmp_d en_d clk_d] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vc} in_high={0.55*vc} rise_delay=0.1n fall_delay=0.1n)

actrl [cmp_d en_d clk_d] [en_sync_d ready_d toggle1_d toggle0_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ullboost_ctrl"] delay=0.5n

adac [en_sync_d ready_d toggle1_d toggle0_d] [en_sync ready toggle1 toggle0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vc} out_undef=0 input_load=1f t_rise=0.3n t_fall=0.3n)

* level shifter inputs as load
cload_en_sync en_sync 0 5f
cload_ready ready 0 5f
cload_toggle1 toggle1 0 5f
cload_toggle0 toggle0 0 5f

.control
set num_threads=1
save clk en cmp en_sync ready toggle1 toggle0
tran 0.5n 5u

* events as phase_gen sees them, each change of the toggles, sampled 10 ns after each edge
let half = vc/2
let events = 0
let events_soft = 0
let events_regulation = 0
let previous0 = 0
let previous1 = 0
let k = 0
repeat 49
  let t_rise = 60e-9 + k*100e-9
  let t_fall = 110e-9 + k*100e-9
  meas tran t0_at find v(toggle0) at=$&t_rise
  meas tran t1_at find v(toggle1) at=$&t_fall
  let now0 = t0_at gt half
  let now1 = t1_at gt half
  let granted = (now0 ne previous0) + (now1 ne previous1)
  let previous0 = now0
  let previous1 = now1
  let events = events + granted
  if t_rise lt 3.05e-6
    let events_soft = events_soft + granted
  else
    let events_regulation = events_regulation + granted
  end
  let k = k + 1
end

* edges and levels
meas tran en_sync_rise when v(en_sync)=$&half rise=1
meas tran en_sync_fall when v(en_sync)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran ready_at_4us find v(ready) at=4.2u
meas tran ready_end find v(ready) at=4.9u
meas tran toggle0_end_max max v(toggle0) from=4.65u to=5u
meas tran toggle1_end_max max v(toggle1) from=4.65u to=5u

let grants_counted = events
let grants_soft_start = events_soft
let grants_regulation = events_regulation
let ready_high = ready_at_4us / vc
let ready_low_after_disable = 1 - ready_end / vc
let en_sync_rise_us = en_sync_rise * 1e6
let en_sync_fall_us = en_sync_fall * 1e6
let ready_rise_us = ready_rise * 1e6
let toggle_after_disable_v = toggle0_end_max + toggle1_end_max
print grants_counted grants_soft_start grants_regulation ready_high ready_low_after_disable
print en_sync_rise_us en_sync_fall_us ready_rise_us toggle_after_disable_v
.endc
.end
