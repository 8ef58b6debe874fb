* testbench around ullboost_core: metered supplies, bench sources and the output load
* the clock, en, iload, vsupply and the run itself are set by each bench
* clock rising edges at 50 ns + k 100 ns

vdd_src vdd 0 {vsupply}
vm_rail vdd vdd_rail 0
vm_gen vdd vdd_gen 0
vm_cmp vdd vdd_cmp 0
vm_ls vdd vdd_ls 0
vcore_src vdd_core 0 {vdd_core}

* reference, bias and clock, each through a real source
vref_src vref_s 0 1.2
rref vref_s vref 10k
ibias_src vdd ibias dc 1u
rclk clk_s clk 200
ren en_s en 200

* mid trim code 8
vtrim3 trim3_s 0 {vdd_core}
vtrim0 trim0_s 0 0
vtrim1 trim1_s 0 0
vtrim2 trim2_s 0 0
rtrim3 trim3_s trim3 200
rtrim0 trim0_s trim0 200
rtrim1 trim1_s trim1 200
rtrim2 trim2_s trim2 200

* load
* the sink has about 0.1 V of compliance, as a real load has, so that before enable the output rests
* near ground instead of being pulled below it through the doublers' junctions; above 0.3 V it draws
* exactly iload
cload vout 0 100p
bload vout 0 i = {iload} * 0.5 * (1 + tanh((v(vout) - 0.1) / 0.025))

xdut vdd_rail vdd_gen vdd_cmp vdd_ls 0 vdd_core clk en trim0 trim1 trim2 trim3 vref ibias vout ready
+ ullboost_core
