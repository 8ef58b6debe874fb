# Operating point of the whole circuit

With phase_gen and the pump in one deck, ngspice failed gmin stepping, source stepping and then the
transient operating point, and every node came out as nan. Each block alone converged. The pump's
floating nodes (top plates and boosted gates, held only by capacitors and off switches) together with
the flops of phase_gen leave the matrix nearly singular.

The configuration sets `rshunt=1e12` for every bench. One TOhm from each node to ground draws 6 pA at
6 V, against 1.2 uA in the divider, and the operating point then converges at every corner tried.
