# Run time of the whole-circuit benches

The plan budgets 30 s of one thread per simulated microsecond for a whole-circuit transient, and 120 s on the way there. The first whole circuit cost 240 to 260 s alone and 240 to 400 s with eight runs at once on this machine's eight cores, because nearly all of a regulating microsecond was paid on every clock edge whether or not an event was granted: phase_gen's launch delay and both flop clock trees switched on every edge, and the static trim bits each went through a full level shifter.

What changed:
- The controller sends two toggles, one flipped on a rising and one on a falling edge for each granted event, so phase_gen has no clock, no flop and no launch delay. A clock that grants nothing moves only the comparator, the clock's level shifter and the controller's bridges. phase_gen has 119 transistors instead of 224.
- The trim bits go through level_static, six transistors and no capacitor each, instead of level_up.
- The soft-start steps are four clocks long instead of 16, which shortens the start-up and stress benches by about 3.6 us.

What it gives (schematic, `signoff sim` runs of single benches with two to six other simulations on the machine):

| Bench | Simulated | Wall time | Per simulated microsecond |
|---|---|---|---|
| regulation, tt | 4 us | 282 s | 70 s |
| startup, fast_hot | 14 us | 2,060 s | 147 s |
| startup, tt | 14 us | 2,395 s | 171 s |
| startup, slow_cold | 14 us | 2,689 s | 192 s |

In the clean-clone CI check, with eight runs at once, a regulation run of 5 us took 255 to 281 s (51 to 56 s a simulated microsecond at the three nominal corners), a start-up run of 14 us 1,181 to 1,412 s (84 to 101 s) and a stress run of 14 us 1,197 to 1,434 s (85 to 102 s). The whole check took 2,102 s.

A start-up microsecond costs more than a regulating one because the pump runs 20 events a microsecond through most of it, against about 4 in regulation, and every event switches the delay chain, the drivers and both doublers. The idle microsecond before the enable costs little.

What was tried before and is not used:
- Larger truncation tolerances. XSPICE devices make ngspice cut trtol from 7 to 1. Restoring it with `set xtrtol=7` made a 1 us run at tt 1.5 times faster, but runs at fast_hot and slow_cold stopped with "timestep too small" at the first events, and so did `set xtrtol=3` at fast_hot.
- reltol 1e-3 stopped the same way; the configuration runs at reltol=3e-4.
- A step cap of 8 ns stopped the quiescent bench; the whole-circuit benches cap the step at 4 ns.

CI prints each bench's time and its seconds per simulated microsecond.
