# Undershoot below vss in the comparator and level_up

At fast_hot with vdd = 3.6 V, light internal nodes went up to 0.3 V below vss, and the largest terminal pair reached 3.93 V in the comparator and 3.92 V in level_up.
In level_up the falling node coupled into the floating one through the channel of the cross-coupled pull-up. In the comparator the reset of one latch output coupled into the other, and the stack nodes of the NAND gates and the latch strobe saw the same kind of coupling.
level_up now has smaller pull-ups (w=0.3 l=0.5) and 7.6 fF cap_cmim on both nodes. The comparator has a cap_cmim on the strobe, which slows its edges to about 0.5 ns, and small cap_cmim on the latch outputs, the held state and the stack nodes.
The largest pair is now 3.75 V in the comparator and 3.74 V in level_up at fast_hot and at slow_cold with vdd = 3.6 V. These peaks last under 0.5 ns, and they are still above the 3.6 V that the plan allows for these blocks.
