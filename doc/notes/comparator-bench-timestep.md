# Offset bench runs stopping at nbias

Under the configuration's options reltol=3e-4 rshunt=1e12, about one comparator run in 30 stopped with a time step too small, reported at node nbias, 2 ns to 3 ns after a falling edge of clk_hv while the latch regenerated. The failing sample moved with any small change of the deck, and none of 90 runs failed with reltol=1e-4 and no rshunt.
The bench's nbias was a bare unit diode fed by an ideal 1 uA source. It now also has the 50 fF that the bias cell puts on nbias in the whole circuit, and the clock edges are 1 ns. Each of the three failing samples passed with one of these changes, and all 90 runs of the three corners then completed. The cause inside the solver was not found, so the margin is unknown.
