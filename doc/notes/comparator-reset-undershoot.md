# Comparator latch outputs and stack nodes below vss

Once the latch inputs sat in the tail's well, the largest pair of the comparator at a 3.6 V supply was still 3.73 V at fast_hot, gate to source of a latch output buffer, and 3.73 V at slow_cold, drain to source of a stack device of the SR latch.

Reset switches on the internal nodes pulled node_fb and node_ref from vdd to 0 V in about 0.3 ns. The well of each regeneration PMOS is its internal node, so that edge coupled through the drain junction into the low latch output and took it 0.12 V below vss. In the SR latch a stack node between two devices that are both off floats, and the device that turns off last left it up to 0.13 V below vss.

The reset switches of the internal nodes are removed. The internal nodes now discharge through the regeneration PMOS into the latch outputs, which the two remaining reset switches hold at vss, and rest about one threshold above vss on both sides. The stack capacitors are 3 um a side instead of 2 um. Two other latches were tried and dropped. With the feedback device at the bottom of each stack, the undershoot moved to the transition that flips the latch and grew to 0.28 V. A set-reset latch of two PMOS set devices over weak cross-coupled inverters removes the stacks, but its held node overshot vdd by 0.12 to 0.17 V as the set device switched.

The largest pair left is the overshoot of strobe_b above vdd as the strobe rises.

| Corner at 3.6 V | Largest pair | Device and pair |
|---|---|---|
| tt | 3.694 V | M13 gate to source (strobe_b above vdd) |
| slow_cold | 3.697 V | M13 gate to source (strobe_b above vdd) |
| fast_hot | 3.686 V | M13 gate to source (strobe_b above vdd) |

These come from the comparator_stress testbench, which clocks the comparator through a level_up and holds vfb near vref, 10% above it and at 0 V for 15 clocks, and reads every terminal pair of the comparator's transistors.
