# Start of the disable benches

The disable benches (reenable, reenable_noload, reenable_short, reenable_short_noload) start the whole circuit in regulation from initial conditions on vout, vmid and vpump, run at a 3.6 V supply, drop en and raise it again, and judge the largest terminal pair of every transistor from the disable edge on.

## Symptom

The first run of the 1 us case with 10 uA at tt started from vout = 6.05 V, vmid = 4.4 V and vpump = 2.7 V and dropped en at 1.5 us, as the 30 us bench then did. It gave 3.902 V before the disable, from gate to bulk of the stage 1 output switch xpump.xstage1.xmoa at 0.77 us, and 3.836 V after it, from drain to source of the driver's gate-boost pull-down xpump.xdrive.xmn2p4 at 1.56 us (`signoff sim signoff/ullboost.toml reenable_short --corner tt -j 1`, schematic, deck of that time).

## Cause

Both pairs come from the bench's start, not from the disable.

- vpump rose from 2.70 V to 3.21 V in the first 50 ns with no event. At the operating point the rail's pass gate sat at 2.28 V, because the initial condition held vpump about 20 mV under the rail's level at tt and the amplifier wound up against it. The rail can only source current, so vpump stayed near 3.2 V (3.28 V at the disable edge) and fell only as events drew on it.
- The first event from the operating point's state of the doublers lifted vmid from 4.44 V to 4.92 V (5.26 V within the event), where xmoa's well reached 5.62 V while its gate, the other top plate, was at 1.71 V.
- The event at 1.55 us, just after en fell, ran from that high vpump, and its gate-boost node g4 rose to 3.84 V.

Without an initial condition on vpump the operating point fails at tt with a time step too small. At fast_hot, 2.7 V lies above the rail's level (pass gate at 3.39 V), and nothing winds up.

A 3 us copy of the 1 us deck with vpump starting at 2.9 V confirmed the split. The rail then starts off (pass gate at 3.46 V at tt), and vpump stays at 2.9 V until the first event. That event still lifts vmid to 4.86 V at tt and 4.83 V at slow_cold and gives 3.861 V and 3.900 V on xmoa. The rail, fully on within the event (gate at 2.37 V), leaves vpump at 3.04 V after it.

## Fix of the benches

Each disable bench starts vout at 5.99 V, so the first event comes at once, vmid at 4.4 V, and vpump at 2.9 V, above the rail's level at every corner. en falls at 6.5 us, after several events have settled vmid and vpump, and stress.py reads regulation from 5.5 us. The judged figure is the largest pair from the disable edge on, in the off and re-enable spans.

The regulation and quiescent benches start vpump at 2.7 V as well, which at tt is under the rail's level at a 3.6 V supply. Whether their start winds up the rail at their own supply has not been checked.
