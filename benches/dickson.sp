unregulated pump against a two-stage diode-connected Dickson pump of equal capacitance, 10 uA
.include $ROOT/spice/pump.spice
vdd_src vdd 0 {vdd}
vref_src vref_s 0 1.2
rref vref_s vref 10k
ibias_src vdd nbias dc 1u
vclk clk_s 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_s clk 200
ren vdd en 200

* ullboost pump granted both events of every clock: toggle0 flips 3 ns after every clock edge
* with toggle1 held, as the controller's two toggles would in turn
vtoggle toggle_s 0 pulse(0 {vdd} 53n 0.5n 0.5n 49.5n 100n)
rtoggle toggle_s toggle 200
xbias nbias 0 bias
xgen toggle 0 en nbias p1 p2 p3 p4 p5 p6 vdd 0 phase_gen
vfb_src vfbs 0 1.2
rfb vfbs vfb 800k
xrail vref vfb nbias vpump vpump vdd 0 rail
xpump p1 p2 p3 p4 p5 p6 vpump vmid vout 0 pump
cload vout 0 100p
iload vout 0 10u

* Dickson baseline on vdd with the same 36 pF and the same plate drivers
vclkb clkb_s 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)
rclkb clkb_s clkb 200
xdrive_d clk clkb vdd vdd phi1 phi2 nc3 nc4 vdd 0 driver
xd1 vdd vdd n1 0 sg13_hv_nmos w=20u l=0.45u ng=1 m=1
xc1 n1 phi1 cap_cmim w=110e-6 l=110e-6 m=1
xd2 n1 n1 n2 0 sg13_hv_nmos w=20u l=0.45u ng=1 m=1
xc2 n2 phi2 cap_cmim w=110e-6 l=110e-6 m=1
xd3 n2 n2 vout_d 0 sg13_hv_nmos w=20u l=0.45u ng=1 m=1
cload_d vout_d 0 100p
iload_d vout_d 0 10u

* transient steps as with the controller present, which phase_gen needs to converge
.option trtol=1

* both outputs start near where they settle at slow_cold, so that the window reads settled pumps.
* A start at 6.8 V with vmid at 4.6 V found no operating point, and the transient fallback then
* dropped every initial condition, so both pumps were still rising through the window
.ic v(vout)=7.9 v(vmid)=5.3 v(vout_d)=5.15 v(n1)=3.0 v(n2)=4.5

.control
set num_threads=1
save v(vout) v(vout_d)
tran 1n 4u 0 4n
meas tran vout_pump avg v(vout) from=2u to=4u
meas tran vout_dickson avg v(vout_d) from=2u to=4u
meas tran pump_early avg v(vout) from=2u to=3u
meas tran pump_late avg v(vout) from=3u to=4u
meas tran dickson_early avg v(vout_d) from=2u to=3u
meas tran dickson_late avg v(vout_d) from=3u to=4u
let pump_drift_mv = (pump_late - pump_early) * 1000
let dickson_drift_mv = (dickson_late - dickson_early) * 1000
let vout_gain_v = vout_pump - vout_dickson
print vout_pump vout_dickson pump_drift_mv dickson_drift_mv

* a pump still moving by more than 20 mV between the two halves of the window gives no figure
if abs(pump_drift_mv) < 20
  if abs(dickson_drift_mv) < 20
    print vout_gain_v
  else
    echo "dickson: the baseline is not settled"
  end
else
  echo "dickson: the pump is not settled"
end
.endc
.end
