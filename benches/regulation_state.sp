whole circuit in regulation at 10 uA, saving every node for the settled state of its corner
.include $ROOT/spice/pump.spice
.include $ROOT/spice/ullboost.spice
.param iload=10u vsupply={vdd}
.include $ROOT/benches/ullboost_tb.spice
* the clock starts high, so the comparator decides at 50 ns before the controller's first edge at 100 ns
vclk clk_s 0 pulse({vdd_core} 0 50n 0.5n 0.5n 49.5n 100n)
ven en_s 0 {vdd_core}

* the pump, rail and output start where a settled run of the same corner stood after the last event
* of a regulation cycle, so the window reads regulation, not the reservoirs settling; the corners
* differ in vdd_core
.if (vdd_core < 1.14)
.include $ROOT/benches/state/slow_cold.spice
.elseif (vdd_core > 1.26)
.include $ROOT/benches/state/fast_hot.spice
.else
.include $ROOT/benches/state/tt.spice
.endif

.control
set num_threads=1
save all
tran 1n 7u 0 4n
write regulation_state.raw
let idd = -i(vdd_src)
let idd_rail = i(vm_rail)
let idd_gen = i(vm_gen)
let idd_cmp = i(vm_cmp)
let idd_ls = i(vm_ls)
let plate_a = v(xdut.xpump.bp_a)
let plate_b = v(xdut.xpump.bp_b)
let out = v(vout)
let mid = v(xdut.vmid)
let rail = v(xdut.vpump)
set wr_singlescale
set wr_vecnames
wrdata regulation.dat out idd idd_rail idd_gen idd_cmp idd_ls plate_a plate_b mid rail
.endc
.end
