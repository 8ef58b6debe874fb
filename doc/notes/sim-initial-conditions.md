# Initial conditions on kit capacitors

A doubler bench started with `uic` and `.ic` on vpump and vmid began with both at 0 V. cap_cmim is a
subcircuit with 55 mOhm in series with the capacitor, so `.ic` on the outer node does not set the
capacitor's own node, and the resistor pulls the outer node to the capacitor's 0 V. The rail's gate also
started at 0 V, so vpump ran to vdd and the run was worthless.

Benches now set `.ic` without `uic`, so the operating point holds those nodes and every capacitor starts
charged to match.
