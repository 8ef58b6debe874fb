# Efficiency at fast_hot

The regulation bench at fast_hot gave 18.9% (schematic, clean-clone sign-off run of the circuit before
this change), under the specification's 20%. The supply current there was 92.9 uA, of which the phase
generator drew 31.3 uA, against 19.3 uA at tt and 12.1 uA at slow_cold.

Cause. Each ramp of the delay cell was read by a plain inverter (1.2 um and 0.45 um widths), which
conducted from vdd to ground while its 4 ns ramp crossed mid-rail. That happened on every edge of the two
launch delay cells and on each event in the other five. The delay_cell bench measured 523 fC a cycle at
tt and 816 fC at fast_hot.

Fix. Each ramp is now read by its PMOS alone. The reader's NMOS takes the signal that starts the ramp,
so it is off before the ramp begins to fall and no current crosses the reader. The output then rises when
the ramp is a PMOS threshold below vdd, so a ramp of one 1 uA unit on the same 2.2 fF gives the delay.
The delay is 4.06 ns at tt, 3.94 ns at fast_hot and 4.11 ns at slow_cold (delay_cell bench, schematic),
closer together than the 3.7 to 5.0 ns of the earlier cell, and a cycle costs 273, 363 and 205 fC.
The launch delay is now one cell, 4 ns, which the grants need to settle through the controller and the
level shifters. A smaller reader behind a buffer was planned first, but it adds two transistors a ramp.

Result. The phase_gen bench gives an idle current of 3.8 uA at tt, 5.0 uA at fast_hot and 2.9 uA at
slow_cold, against 12.4 uA at tt before, with all eight events and every phase at its rail at rest. The
whole-circuit figures are in the README, from the sign-off run.
