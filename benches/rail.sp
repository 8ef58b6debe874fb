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
xdrive vdd 0 vdd 0 vdd vdd bp_a bp_b g3 g4 g5 g6 vpump 0 driver
cplate_a bp_a 0 6p
cplate_b bp_b 0 6p
iload vpump 0 {iload}

.control
set num_threads=1
let pm_worst = 999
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
echo "vpump_start_v = $vpump_start"
echo "vpump_regulation_v = $vpump_regulation"
.endc
.end
