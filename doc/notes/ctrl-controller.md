# ullboost_ctrl

The controller grants pumping events clock by clock from the comparator decision. It runs on the 10 MHz core clock and has no reset pin, because en low is the reset. The RTL is rtl/ullboost_ctrl.sv.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 10 MHz core clock |
| en | input | enable, asynchronous |
| cmp | input | comparator decision from level_down, 1 when vfb is above vref |
| toggle[0] | output | changes on a rising edge for each event granted there |
| toggle[1] | output | changes on a falling edge for each event granted there |
| ready | output | soft-start has ended and the output is in regulation |
| en_sync | output | synchronised enable for phase_gen |

## Operation

phase_gen pumps one event on every change of toggle[0] xor toggle[1] while en_sync is high. Each toggle comes from one flop, so it never glitches, and the two change 50 ns apart at the closest. phase_gen therefore needs no clock of its own: an idle clock moves nothing in it, and the event starts about 2 ns after the edge that grants it, once the toggle has crossed its level shifter. Earlier the controller sent grant levels and phase_gen sampled them with flops on a delayed clock, which switched a delay cell and two clock trees on every clock edge whether or not an event was granted.

en passes through a flop that is cleared asynchronously while en is low. cmp is sampled on every rising edge, so each decision made on a falling edge acts on the next clock. While ready is low and cmp is 0, the controller grants the rising-edge event (toggle[0]) on an allowed share of clocks. It grants the falling-edge event that follows (toggle[1]) on the same clocks, except after a clock whose falling-edge event was granted. The share steps every four clocks, counted from the first clock after en_sync rises.

| Step | Clocks | Share | Allowed clock index mod 4 | Events in four clocks |
|---|---|---|---|---|
| 0 | 0 to 3 | 25% | 0 | 2 |
| 1 | 4 to 7 | 50% | 0, 2 | 4 |
| 2 | 8 to 11 | 75% | 0, 1, 2 | 5 |
| 3 | 12 on | 100% | all | 6 |

The first cmp = 1 ends soft-start. The edge that samples it asserts ready and grants nothing. In regulation the controller grants at most one event a clock, on the rising edge, when cmp is 0. ready stays high until en falls.

Events launched between the last low decision and the hand-over edge were granted on older decisions. A falling-edge event launches on the same edge that strobes the comparator, so the next decision never sees it. The rising-edge event of the clock after the last low decision is therefore always stale, and so is one falling-edge event, either that clock's own or the one that launched as the last low decision was strobed. Because no two falling-edge events are granted on consecutive clocks, there are at most two stale events. With both events on every clock there were three, which carried the output past the 2% band (startup-overshoot-handover.md).

## Enable and disable

phase_gen must never see en_hv change in the middle of an event, and its rest state needs the two toggles equal. The first rising edge after en falls grants nothing and copies toggle[1] into toggle[0], which launches one last event when the toggles differ. en_sync stays high for that clock and falls on the next edge, or falls at once when the toggles were already equal. With en_sync low both toggles are cleared, toggle[0] on a rising and toggle[1] on a falling edge. en_sync rises again only on a rising edge that finds both toggles at 0, and the first event follows one clock later.

From power-up with en low, every output is known from the third rising edge on, because the toggles are cleared only after en_sync has fallen. With en high from power-up the simulation leaves its unknown state the same way, because the flops' next states are written as if-else chains.

## Co-simulation

ngspice runs the controller through d_cosim and Icarus. `make rtl` compiles rtl/ullboost_ctrl.sv and the wrapper rtl/ullboost_ctrl_cosim.sv into build/ullboost_ctrl with `iverilog -g2012`. The wrapper has one input and one output vector, listed most significant bit first in the d_cosim instance.

| Vector | Bit 3 | Bit 2 | Bit 1 | Bit 0 |
|---|---|---|---|---|
| din[2:0] | | cmp | en | clk |
| dout[3:0] | en_sync | ready | toggle[1] | toggle[0] |

The wrapper holds the last known level of each input, because adc_bridge reports a level between its thresholds as unknown (see ctrl-cosim-unknown-input.md).

benches/ctrl_cosim.sp runs the chain with en rising at 0.5 us, cmp high from 3.01 us to 3.41 us and again from 3.61 us, and en falling at 4.33 us. It counts the toggle changes, sampled 10 ns after each edge. Its figures at tt (`signoff sim` of a scratch configuration with this bench alone) were 38 events, 34 in soft-start and 4 in regulation, en_sync rising at 0.651 us and falling at 4.351 us, ready rising at 3.051 us, and both toggles at 0 V after the disable.

## Logic bench

benches/logic/tb_ullboost_ctrl.sv drives the controller from a reference model of its own and compares the toggles, ready and en_sync after every edge. A model of phase_gen launches an event 10 ns after each toggle change while en_sync is high, and a model of the output and comparator turns the events into cmp. The bench covers:
- the reset test, from power-up with every flop unknown, en low and cmp unknown, which fails on any x or z output from the third rising edge on
- a whole soft-start into step 3, with the grants of every complete four-clock window counted
- en_sync changing only with the toggles equal, rising only with both at 0, and at most one event after en falls
- hand-overs in each step, with the events launched after the last low decision counted
- regulation, where a second event in a clock fails
- en falling during a granted event, low glitches in soft-start, in regulation and across an edge, and high pulses shorter than a clock
- re-enabling, and 500 random en changes with random comparator decisions from a fixed seed

Any output that changes away from its own clock edge fails. The bench also fails when a case above was not reached. `make logic` (benches/logic/run.sh) compiles it into build/logic and prints `failures = N`, with a non-zero exit when a tool fails or no count is printed. It fails a hand-over with more than two events after the last low decision. It reported failures = 0 over 4,487 checked clocks and 1,098 events, with at most two events at a hand-over.

## Physical flow

flow/run.sh (`make flow`) takes the controller through the stock OpenROAD flow for ihp-sg13g2 into build/flow. It synthesises with read_slang, repairs both Liberty corners (CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.2 ns), repairs timing after the clock tree with propagated clocks and routes a 140 um by 140 um die with a 100 um core. flow/constraint.sdc sets the 100 ns clock, input and output delays of 20 ns, a 10 fF load on every output and a derate of 0.95 early and 1.05 late.

The script then runs the kit's KLayout DRC on one thread without the density rules, which belong to the fill of the chip that takes this block. It times the routed design in OpenSTA one corner at a time with the extracted parasitics, and it runs the logic bench on the routed netlist with the kit's cell models. flow/report.py reads the reports and prints the figures.

| Figure | Value | Corner |
|---|---|---|
| setup_slack_ns | 29.14 | slow (1.08 V, 125 C) |
| hold_slack_ns | 0.219 | fast (1.32 V, -40 C) |
| route_violations | 0 | |
| antenna_violations | 0 | |
| drc_violations | 0 | |
| violations | 0 | |
| gate_failures | 0 | |

The synthesised block has 11 flops and 43 logic cells in 938 um2, 12% of the core after the clock tree. The worst setup path now ends at the falling-edge toggle flop, half a clock after the rising edge that grants its event. The flow's power report, at its default switching activity, gives 7.4 uW at the slow corner and 11.2 uW at the fast corner. The table is from one `signoff sim signoff/ullboost.toml flow` run of the controller with the falling-edge events spaced. The cell count, area and power above are from the `make flow` run before that change, which took 148 s on two cores.
