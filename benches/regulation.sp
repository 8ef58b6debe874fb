whole circuit in regulation at 10 uA, from near-steady state
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=10u vsupply={vdd}
.include $ROOT/benches/ullboost_tb.spice
* the clock starts high, so the comparator decides at 50 ns before the controller's first edge at 100 ns
vclk clk_s 0 pulse({vdd_core} 0 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 {vdd_core}

* start at the regulated output with vmid near its level in regulation; the window of whole cycles
* begins at the first launch after an idle clock from 0.5 us on
* vpump starts near its level in regulation: left to the rail, the operating point of some mismatch
* samples does not converge
.ic v(vout)=6.0 v(xdut.vmid)=4.3 v(xdut.vpump)=2.7

.control
set num_threads=1
save v(vout) i(vdd_src) i(vm_rail) i(vm_gen) i(vm_cmp) i(vm_ls) v(xdut.xpump.bp_a) v(xdut.xpump.bp_b) v(ready)
tran 1n 5u 0 4n
let idd = -i(vdd_src)
let idd_rail = i(vm_rail)
let idd_gen = i(vm_gen)
let idd_cmp = i(vm_cmp)
let idd_ls = i(vm_ls)
let plate_a = v(xdut.xpump.bp_a)
let plate_b = v(xdut.xpump.bp_b)
let out = v(vout)
set wr_singlescale
set wr_vecnames
wrdata regulation.dat out idd idd_rail idd_gen idd_cmp idd_ls plate_a plate_b
.endc
.end
