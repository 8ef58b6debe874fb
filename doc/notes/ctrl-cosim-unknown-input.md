# Controller co-simulation counted extra clock edges

The first d_cosim run granted 17 soft-start events where 16 were expected, and the 25% step granted clocks 0, 3, 7 and 11 instead of 0, 4, 8 and 12.
The adc_bridge reports an input between in_low and in_high as unknown, and ngspice places time points inside that band on a 0.5 ns clock edge.
Verilog treats both 0 to x and x to 1 as rising edges, so the soft-start counter advanced twice on some edges.
The co-simulation wrapper now holds the last known level of each input, as a Schmitt trigger would, and starts unknown so that a low en at time 0 still clears the synchroniser.
The deck then granted the expected 16 soft-start events at tt, slow_cold and fast_hot.
