# Direction of an output switch's current

The first doubler check found no forward charge in any output switch. The kit's PSP model reports the
channel current `ids` as a magnitude, because it swaps source and drain by their voltages. The check now
takes the direction from the switch's two nodes: the charge is forward while the top plate is above the
stage output and reverse while it is below.
