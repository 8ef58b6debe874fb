# delay_cell rise and fall skew

The first delay_cell drove the switch of its first ramp straight from the cell input. With the loads it has inside phase_gen its rising delay was 5.1 ns and its falling delay 4.2 ns at tt, and 6.1 ns against 4.9 ns at fast_hot, so the rising delay left the 2 to 6 ns range. Alone, with a sharp input, both delays were equal.

The cause is charge sharing at the start of each ramp. The tail node under the switch charges from the ramp node when the switch closes, and while a loaded input edge is still slow the precharge PMOS stays partly on and supplies that charge from vdd instead. The first ramp therefore began about 0.2 V higher than the second, whose switch is driven by an internal inverter, and ended about 0.7 ns later.

The input now passes through an inverter of the same size as the one that drives the second ramp, so both switches see the same edge. The two delays now agree within 2% at every corner (delay_cell bench).

After the readers were changed to a PMOS alone, the skew came back in the other sense. With equal 2.2 fF ramps the first cell of phase_gen gave 4.40 ns rising and 3.98 ns falling at tt (phase_gen bench). The output node is loaded by the next cell and the pass gates, and M13 must charge it to mid-rail, while M6 only has to lift the light read_a node to the threshold of M14. The second ramp now carries the smallest MIM the rules allow (1.14 by 1.14 um) and the first a larger one (1.2 by 1.3 um). Inside phase_gen the two delays now agree within 4% at every corner (4.23 and 4.39 ns at tt, 4.27 and 4.43 ns at slow_cold, 4.14 and 4.25 ns at fast_hot). The delay_cell bench, whose middle cell has lighter loads, gives 4.22 and 3.94 ns at tt.
