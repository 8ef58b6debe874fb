# ullboost_ctrl

The controller grants pumping events clock by clock from the comparator decision. It runs on the 10 MHz core clock, registers every output on the rising edge and has no reset pin, because en low is the reset. The RTL is rtl/ullboost_ctrl.sv.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 10 MHz core clock |
| en | input | enable, asynchronous |
| cmp | input | comparator decision from level_down, 1 when vfb is above vref |
| grant[1:0] | output | grant[0] grants the event after the next rising edge, grant[1] the event after the following falling edge |
| ready | output | soft-start has ended and the output is in regulation |
| en_sync | output | synchronised enable for phase_gen |

## Operation

en passes through two flops. The first is cleared asynchronously while en is low, and the second is en_sync. grant, ready and the soft-start counter take the first flop as their enable, so after en falls all three outputs are low from the next rising edge, and en_sync changes only on a clock edge. After en rises, en_sync and the first grant appear together on the second rising edge.

cmp is sampled on every rising edge, so each decision made on a falling edge acts on the next clock. While ready is low and cmp is 0, the controller grants both events (grant = 11) on an allowed share of clocks. The share steps every 16 clocks, counted from the rise of en_sync.

| Step | Clocks after en_sync rises | Share | Granted clock index mod 4 |
|---|---|---|---|
| 0 | 0 to 15 | 25% | 0 |
| 1 | 16 to 31 | 50% | 0, 2 |
| 2 | 32 to 47 | 75% | 0, 1, 2 |
| 3 | 48 on | 100% | all |

The first cmp = 1 ends soft-start. The edge that samples it asserts ready and registers grant = 00. In regulation the controller grants one event a clock, grant = 01 when cmp is 0 and 00 when cmp is 1. ready stays high until en falls.

Events launched between the last low decision and the hand-over edge were granted on older decisions. There are at most three, the falling-edge event of the last low decision's own clock and both events of the next clock.

Before the first rising edge after power-up, grant and en_sync hold whatever their flops powered up with. The first rising edge with en low clears both.

## Co-simulation

ngspice runs the controller through d_cosim and Icarus. `make rtl` compiles rtl/ullboost_ctrl.sv and the wrapper rtl/ullboost_ctrl_cosim.sv into build/ullboost_ctrl with `iverilog -g2012`. The wrapper has one input and one output vector, listed most significant bit first in the d_cosim instance.

| Vector | Bit 3 | Bit 2 | Bit 1 | Bit 0 |
|---|---|---|---|---|
| din[2:0] | | cmp | en | clk |
| dout[3:0] | en_sync | ready | grant[1] | grant[0] |

```
aadc [cmp en clk] [cmp_d en_d clk_d] bridge_in
actrl [cmp_d en_d clk_d] [en_sync_d ready_d grant1_d grant0_d] ctrl
adac [en_sync_d ready_d grant1_d grant0_d] [en_sync ready grant1 grant0] bridge_out
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ullboost_ctrl"] delay=0.5n
```

The wrapper holds the last known level of each input, because adc_bridge reports a level between its thresholds as unknown (see ctrl-cosim-unknown-input.md).

benches/ctrl_cosim.sp runs the chain with en rising at 0.5 us, cmp high from 3.01 us to 3.41 us and again from 3.61 us, and en falling at 4.33 us. It counts events where phase_gen samples grant, 10 ns after each edge. The schematic results were the same at tt, slow_cold and fast_hot.

| Figure | Value |
|---|---|
| grants_counted | 18 |
| grants_soft_start | 16 |
| grants_regulation | 2 |
| ready_high | 1 |
| ready_low_after_disable | 1 |
| en_sync_rise_us | 0.651 |
| ready_rise_us | 3.051 |
| en_sync_fall_us | 4.351 |
| grant_after_disable_v | 0 |

## Logic bench

benches/logic/tb_ullboost_ctrl.sv drives the controller from a reference model of its own and compares grant, ready and en_sync on every rising edge. A model of phase_gen launches events from grant and en_sync, and a model of the output and comparator turns them into cmp. The bench covers:
- the reset test, from power-up with every flop unknown, en low and cmp unknown, which fails on any x or z output from the second rising edge on
- a whole soft-start into step 3, with the grants of every complete 16-clock window counted
- hand-overs in each step, with the events launched after the last low decision counted
- regulation, where a second event in a clock fails
- en falling during a granted event, low glitches in soft-start, in regulation and across an edge, and high pulses shorter than a clock
- re-enabling, and 500 random en changes with random comparator decisions from a fixed seed

Any output that changes away from a rising edge fails. The bench also fails when a case above was not reached. `make logic` (benches/logic/run.sh) compiles it into build/logic and prints `failures = N`, with a non-zero exit when a tool fails or no count is printed. It reported failures = 0 over 4,534 checked clocks, with at most three events at a hand-over.

## Physical flow

flow/run.sh (`make flow`) takes the controller through the stock OpenROAD flow for ihp-sg13g2 into build/flow. It synthesises with read_slang, repairs both Liberty corners (CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.2 ns), repairs timing after the clock tree with propagated clocks and routes a 140 um by 140 um die with a 100 um core. flow/constraint.sdc sets the 100 ns clock, input and output delays of 20 ns, a 10 fF load on every output and a derate of 0.95 early and 1.05 late.

The script then runs the kit's KLayout DRC on one thread without the density rules, which belong to the fill of the chip that takes this block. It times the routed design in OpenSTA one corner at a time with the extracted parasitics, and it runs the logic bench on the routed netlist with the kit's cell models. flow/report.py reads the reports and prints the figures.

| Figure | Value | Corner |
|---|---|---|
| setup_slack_ns | 78.97 | slow (1.08 V, 125 C) |
| hold_slack_ns | 0.198 | fast (1.32 V, -40 C) |
| route_violations | 0 | |
| antenna_violations | 0 | |
| drc_violations | 0 | |
| violations | 0 | |
| gate_failures | 0 | |

The routed block has 11 flops and 64 logic cells in 1,132 um2, 12% of the core. The flow's power report, at its default switching activity, gives 6.9 uW at the slow corner and 10.5 uW at the fast corner. A whole run took about 4 minutes on two cores.
