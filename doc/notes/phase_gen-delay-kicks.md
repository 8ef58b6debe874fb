# delay_cell nodes kicked past the rails

Without clocked flops and with pass-gate logic, phase_gen has no floating stack node left, yet its first run at 3.6 V gave a largest pair of 3.717 V at tt (drain to gate of xd3.xm6), over the 3.7 V target for the logic in the vdd domain.

The cause is capacitive kick on the dynamic nodes of the delay cell. read_a is left undriven from the fall of the input until the first ramp crosses, and the falling gate of M7 pulls it about 0.12 V below vss through the gate-drain overlap. In the same instant the first ramp node is pushed below vss by the falling drain of its reader M6 before the precharge PMOS has turned on, and the output is pushed below vss by the gate of M14 in the same way. Each kick alone is only 0.05 to 0.12 V, but a transistor that sees one node kicked down while its other terminal sits at vdd adds it to the full supply.

M7 and M14 are now of minimum width (0.3 um), which reduced both kicks, and the NMOS of the input inverter was widened to 0.6 um, so the precharge of the first ramp begins before the read_a edge reaches it. A longer NMOS there, tried first, made the kick larger (3.718 V), because it delayed the precharge. The largest pair at 3.6 V is now 3.700 V at tt, 3.701 V at slow_cold and 3.691 V at fast_hot (phase_gen bench), all in the first delay cell, whose input is the sharpest in the chain. A further margin needs either a small capacitance on read_a and the ramp nodes, which costs charge per event, or a reader that keeps read_a driven during the ramp.
