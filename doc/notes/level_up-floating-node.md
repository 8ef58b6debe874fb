# level_up latch node below vss after a pull-down turns off

With a 7.6 fF cap_cmim from each latch node to vss, the largest pair of level_up was 3.71 V at every corner with a 3.6 V supply, gate to source of the output buffer and of the pull-up whose gate is node_b.
When in falls, M3 turns off, and its gate overlap and channel charge pull node_b about 0.1 V below vss. Nothing holds node_b until in_b has risen, M4 has pulled node down and M5 has turned on, about 0.7 ns at slow_cold. The rising edge of in does the same to node through M4.

Each capacitor now joins a latch node to the core signal that rises while that node's pull-down turns off (node to in, node_b to in_b), so the rising core edge lifts the floating node instead of a larger capacitor holding it. They are 1.6 um a side, half the capacitance of the old ones, and return most of their core charge within the period. The pull-downs are 2 um wide instead of 3 um, which reduces the kick, and the output buffers are 1.2 and 0.6 um wide instead of 1.5 and 0.7 um.

| Corner | Delay, 30 fF (level_up bench) | Largest pair at 3.6 V, before and after | Charge from vdd per clock period at 3.6 V, before and after |
|---|---|---|---|
| tt | 1.29 ns (1.51 ns before) | 3.711 V, 3.650 V | 311 fC, 225 fC |
| slow_cold | 1.98 ns (2.19 ns before) | 3.710 V, 3.693 V | 373 fC, 298 fC |
| fast_hot | 1.11 ns (1.38 ns before) | 3.712 V, 3.638 V | 318 fC, 218 fC |

The largest pair and the charge come from the level_up_stress testbench, a 10 MHz core clock into one level_up with 5 fF on out, which reads every terminal pair of the cell's transistors. The cell keeps its ten transistors.
