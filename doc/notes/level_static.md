# level_static

level_static shifts a static core bit to vdd levels for the divider's tap switches. It is the core inverter and the cross-coupled pair of level_up, with the latch nodes as its outputs and no buffers or capacitors, six transistors against ten and two cap_cmim. It is meant for inputs that do not change while the pump runs, such as trim[3:0], because the weak pull-ups make its edges slow and it has none of level_up's protection against kicks below vss.

| Port | Direction | Description |
|---|---|---|
| in | input | core level bit |
| out | output | follows in at vdd levels |
| out_b | output | complement of out |
| vdd_core | supply | 1.08 to 1.32 V |
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |

The pull-ups are 0.3 um wide and 1 um long, so the pull-downs win against a fully on pull-up with 1.08 V of gate drive at -40 C, and the state at the operating point is the one that the input sets.

The level_static testbench drives the divider's taps through four cells from core sources of 200 Ohm, sweeps the 16 trim codes, and flips bit 0, whose outputs each drive eight tap switches.

| Figure | slow_cold (vdd_core 1.08 V) | fast_hot (vdd_core 1.32 V) |
|---|---|---|
| largest distance of a tap from its rail, every code | 0.001 mV | 0.009 mV |
| ratio at mid code | 0.19995 | 0.19998 |
| trim step | 0.3970% | 0.4049% |
| trim range | -3.176 to +2.779% | -3.239 to +2.834% |
| slowest output edge of bit 0 | 4.78 ns | 2.16 ns |

The ratios, step and range equal the divider testbench's, which drives the taps from ideal rails.
