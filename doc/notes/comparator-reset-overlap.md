# Comparator offset from the reset switches

The first latch had its tail and its four reset switches on the same clock, and the offset sigma at fast_hot was 2.4 mV from the reset switches alone.
While clk_hv fell, the tail was already on and the minimum reset switches still conducted, so their mismatched on-resistance set a differential voltage on the latch nodes before regeneration started.
The reset switches now take a buffered strobe, and the tail takes a copy of it through an inverter with a weak pull-up, whose threshold is close to the NMOS threshold, so the tail turns on only after the reset switches are off. The reset switches then add about 0.3 mV.
