# A doubler side that never refills

Symptom. In four of the five mismatch samples of the regulation bench at tt the output fell whatever the
controller granted. In samples 2 and 4 each event that raised side a lowered vout by 0.19 to 0.28 V, and
in the nominal run at tt each side b event lowered it by 20 to 31 mV. The pump then moved about 1 pC an
event at 6 V, the load's own charge, and the supply current was 94 uA at tt.

Cause. A regulation run of the nominal tt corner and of sample 2, 2 us each with every top plate, boosted
gate and reset node of both stages saved, showed stage 1 stuck. Its side a top plate sat at 1.0 V with
the plate high and at -1.1 V with it low, so the fly capacitor held -1.2 V, and the reset node of its
input switch sat at -0.2 V. That reset node has only one path to a defined level, the follower to the top
plate, which conducts only while the top is above the input. With the top low the reset switch stayed on,
it pulled the boosted gate back to the input after every boost step, the input switch never turned on and
the top never refilled. The low top was also the gate of side b's output switch, which therefore stayed on.
The state holds itself, and the near-steady initial conditions of the bench put stage 1 into it.

Fix. Each top plate has a diode-connected PMOS from the stage input (MTCa, MTCb, w=1u). It conducts only
while the top is more than a threshold below the input, so in regulation, where the top moves between the
input less the stage drop and the input plus a rail step, it carries no current. A top left low is pulled
up to a threshold below the input, the next rising plate takes it above the input, and the follower
restores the reset node. A cross-coupled keeper from the boosted gate to the reset node was tried first;
it made the operating point fail to converge ("source stepping failed") and was dropped.

Result. The same 3 us runs with the fix (schematic, tt, window 1 to 3 us, read by a script of the session
outside the project) give a mean output of 6.003 V nominal, 6.004 V in sample 2 and 5.989 V in sample 4,
with a supply current of 60 to 69 uA. The sign-off figures are in the README.
