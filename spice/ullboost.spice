* ullboost: regulated 6.0 V bias charge pump
* ullboost_core brings out one supply pin for each group of blocks, so a testbench can meter them apart

.subckt ullboost_core vdd_rail vdd_gen vdd_cmp vdd_ls vss vdd_core clk en trim0 trim1 trim2 trim3
+ vref ibias vout ready

* controller
aadc [cmp_core en clk] [cmp_d en_d clk_d] ctrl_in
actrl [cmp_d en_d clk_d] [en_sync_d ready_d toggle1_d toggle0_d] ctrl
adac [en_sync_d ready_d toggle1_d toggle0_d] [en_sync ready toggle1 toggle0] ctrl_out
.model ctrl_in adc_bridge(in_low={0.45*vdd_core} in_high={0.55*vdd_core} rise_delay=0.1n fall_delay=0.1n)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ullboost_ctrl"] delay=0.5n
.model ctrl_out dac_bridge(out_low=0 out_high={vdd_core} out_undef=0 input_load=1f t_rise=0.3n t_fall=0.3n)

* level shifters
xls_clk clk clk_hv clk_hv_b vdd_core vdd_ls vss level_up
xls_toggle0 toggle0 toggle0_hv toggle0_hv_b vdd_core vdd_ls vss level_up
xls_toggle1 toggle1 toggle1_hv toggle1_hv_b vdd_core vdd_ls vss level_up
xls_en en_sync en_hv en_hv_b vdd_core vdd_ls vss level_up
xls_trim0 trim0 tap0 tapb0 vdd_core vdd_ls vss level_static
xls_trim1 trim1 tap1 tapb1 vdd_core vdd_ls vss level_static
xls_trim2 trim2 tap2 tapb2 vdd_core vdd_ls vss level_static
xls_trim3 trim3 tap3 tapb3 vdd_core vdd_ls vss level_static
xls_cmp cmp cmp_core vdd_core vss level_down

* bias, phases and pump
xbias ibias vss bias
xgen toggle0_hv toggle1_hv en_hv ibias p1 p2 p3 p4 p5 p6 vdd_gen vss phase_gen
xrail vref vfb ibias vpump vpump vdd_rail vss rail
xpump p1 p2 p3 p4 p5 p6 vpump vmid vout vss pump

* regulation
xdiv vout vfb tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 vdd_cmp vss divider
xcmp vfb vref clk_hv ibias cmp vdd_cmp vss comparator
.ends ullboost_core

.subckt ullboost vdd vss vdd_core clk en trim0 trim1 trim2 trim3 vref ibias vout ready
xcore vdd vdd vdd vdd vss vdd_core clk en trim0 trim1 trim2 trim3 vref ibias vout ready ullboost_core
.ends ullboost
