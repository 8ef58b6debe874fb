pump rail loop gain with the drivers as load, over output levels and loads
.param iload=40u vfbdc=1.2
vsupply vdd 0 {vdd}
ibias vdd nbias dc 1u
xbias nbias 0 bias
vref_src vrs 0 1.2
rref vrs vref 10k

* vfb from the divider's tap, about 0.8 MOhm
vfb_src vfbs 0 {vfbdc}
rfb vfbs vfb 800k

xrail vref vfb nbias vpump vsense vdd 0 rail
vinj vsense vpump dc 0 ac 1
xdrive vdd 0 vdd 0 bp_a bp_b g3 g4 vpump 0 driver
cplate_a bp_a 0 6p
cplate_b bp_b 0 6p
iload vpump 0 {iload}

* pump events of 10 pC drawn in 10 ns, every 100 ns from 0.1 us and every 50 ns from 1.05 us
.param ievent=0
ievent_a vpump 0 dc 0 pulse(0 {ievent} 100n 1n 1n 9n 100n)
ievent_b vpump 0 dc 0 pulse(0 {ievent} 1050n 1n 1n 9n 100n)

.control
set num_threads=1
let pm_worst = 999
let lag_worst = 0
foreach level 0 0.6 1.2
  alterparam vfbdc = $level
  foreach load 1e-6 40e-6 150e-6 600e-6
    alterparam iload = $load
    reset
    op
    let vpump_dc = v(vpump)
    set vpump_now = "$&vpump_dc"
    if $level = 0
      set vpump_start = "$&vpump_dc"
    end
    if $level = 1.2
      set vpump_regulation = "$&vpump_dc"
      if $load = 1e-6
        let idd_rail = -i(vsupply) - 2e-6
        set idd_rail_ua = "$&idd_rail"
      end
    end
    ac dec 40 100 1G
    let loop = -v(vpump)/v(vsense)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac f_unity when loop_db=0
    meas ac phase_unity find loop_phase at=f_unity
    let pm = 180 + phase_unity
    echo "vfb $level V, load $load A: vpump $vpump_now V, unity $&f_unity Hz, margin $&pm deg"
    if pm < pm_worst
      let pm_worst = pm
    end
  end
end
let phase_margin_deg = pm_worst
print phase_margin_deg

* pulsed load, mean over whole periods in the last 0.4 us of each spacing,
* each run written for the largest terminal pair of the rail's transistors
alterparam iload = 1e-6
alterparam ievent = 1e-3
foreach level 0 0.6 1.2
  alterparam vfbdc = $level
  reset
  op
  let target = v(vpump)
  set target_v = "$&target"
  tran 0.5n 2u
  write rail_{$level}.raw
  meas tran vpump_100 avg v(vpump) from=0.65u to=1.05u
  meas tran vpump_50 avg v(vpump) from=1.6u to=2u
  let lag_100 = $target_v - vpump_100
  let lag_50 = $target_v - vpump_50
  echo "vfb $level V: lag $&lag_100 V with an event every 100 ns, $&lag_50 V every 50 ns"
  if abs(lag_100) > abs(lag_worst)
    let lag_worst = lag_100
  end
  if abs(lag_50) > abs(lag_worst)
    let lag_worst = lag_50
  end
end
let vpump_lag_v = lag_worst
print vpump_lag_v
echo "vpump_start_v = $vpump_start"
echo "vpump_regulation_v = $vpump_regulation"
* supply current less the load and the bias source, both 1 uA
let idd_rail_ua = $idd_rail_ua * 1e6
print idd_rail_ua
.endc
.end
