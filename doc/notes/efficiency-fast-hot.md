# Efficiency at fast_hot

The regulation bench at fast_hot gives 18.9% (schematic, sign-off run of this change), under the
specification's 20%. The supply current there is 92.9 uA, of which the phase generator draws 31.3 uA,
against 19.3 uA at tt and 12.1 uA at slow_cold.

The cause is the delay cell as redrawn for the simulator (phase_gen-delay-regeneration). Each ramp is read
by an inverter of 1.2 um and 0.45 um widths, which conducts from vdd to ground while the 4 ns ramp crosses
mid-rail, on every edge of the two launch delay cells and on each event in the other five. The earlier
cell drew 4 uA idle against the present 12 uA.

The fix is a small reader (0.3 um devices) behind each ramp with a separate output buffer, which cuts
the crowbar current roughly fourfold, and a ramp capacitor resized to keep the delay near 4 ns. It has not
been made yet. The row stays open in signoff/pending until then.
