# Events that lower the output

In four of the five mismatch samples of the regulation bench at tt the output falls whatever the
controller grants. In samples 2 and 4 each event that raises side a lowers vout by 0.19 to 0.28 V, while
each event that raises side b adds 0.11 to 0.12 V. In samples 1 and 3 both kinds of event move vout by
-0.06 to +0.02 V. The nominal runs at tt, slow_cold and fast_hot regulate, with events of
54 to 57 mV in both directions. The same asymmetry, in the other direction, appeared once at slow_cold
while the rail sat 0.5 V high after a badly forced start.

A charge of that size is about one fly capacitor discharged from vout by a full rail step, so an output
switch must conduct backwards while its gate, the other top plate, is still low. One path that fits is an
input switch that is not fully off when its plate rises: it holds the top plate near vin, so the other
side's output switch sees a low gate. The run saved too few nodes to show it. The next step is a
regulation run of one failing sample with the top plates, the boosted gates and the strobes saved. The
mismatch row stays open until the cause is found and fixed.
