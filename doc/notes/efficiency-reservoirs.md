# Efficiency read from a settling reservoir

Symptom. The regulation bench printed 30.8% at tt, but the same circuit measured over whole cycles from
2.5 us gave about 25%. The figure moved with the window, not with the circuit.

Cause. The bench started from vout, vmid and vpump alone. Its top plates and boosted gates began at the
operating point, so the first two events lifted the output by 200 mV, and vmid's 12.2 pF then settled
with a time constant of about 1.5 us: from 4.41 to 4.34 V at tt and from 4.65 to 4.39 V at slow_cold over
the 5 us run (runs of 8 us at each corner with vmid and vpump written to the table). The energy that vmid
gave up in the window, 3.6 pJ at tt and 13 pJ at fast_hot against 320 to 340 pJ of output, was counted
as the pump's.

Fix. The bench starts from the settled state of its corner, every net of the pump and the rail 80 ns
after the last event of a regulation cycle of a 7 us run, and the measurement refuses an efficiency
whose window changes the energy of vmid or the rail's reservoir by more than 0.5% of the output energy.
A settled run starts its first regulation cycle at 0.8 to 1.1 us, and vmid then stays within 4 mV.

Result. On the extracted doubler and driver, 30.8, 37.6 and 24.8% at tt, slow_cold and fast_hot, with
every reservoir within the 0.5% (one ``signoff sim`` a corner). The figures of the CI check are in the
README.
