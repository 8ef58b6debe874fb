# delay_cell rise and fall skew

The first delay_cell drove the switch of its first ramp straight from the cell input. With the loads it has inside phase_gen its rising delay was 5.1 ns and its falling delay 4.2 ns at tt, and 6.1 ns against 4.9 ns at fast_hot, so the rising delay left the 2 to 6 ns range. Alone, with a sharp input, both delays were equal.

The cause is charge sharing at the start of each ramp. The tail node under the switch charges from the ramp node when the switch closes, and while a loaded input edge is still slow the precharge PMOS stays partly on and supplies that charge from vdd instead. The first ramp therefore began about 0.2 V higher than the second, whose switch is driven by an internal inverter, and ended about 0.7 ns later.

The input now passes through an inverter of the same size as the one that drives the second ramp, so both switches see the same edge. The two delays now agree within 2% at every corner (delay_cell bench).
