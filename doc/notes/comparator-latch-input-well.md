# Comparator latch inputs beyond the supply from gate to bulk

With the bulks of the latch inputs (M15 and M16) at vdd, their gate-to-bulk voltage reached 4.27 V at fast_hot with a 3.6 V supply while vfb was far below vref, and 3.76 V with vfb near vref. This happens on every clock, also while the pump is disabled, because the comparator is clocked then too.

A preamplifier output that carries no current rests at 0 V on its 1.2 MOhm load. When the strobe resets the latch, the latch tail and the internal node fall from vdd to near 0 V while the input channel is on, and the gate charge of the input pulls that output to -0.67 V for a few nanoseconds. With vfb near vref both outputs rest near 0.7 V at fast_hot and are still pulled close to 0 V, so the bulk at vdd cannot stay.

The bulks of both inputs are now tied to latch_tail, their sources, as the regeneration pair's already were. The gate-to-bulk voltage is then the gate-to-source voltage, under 3.5 V. The kick itself is unchanged. 60 fF on the preamplifier outputs damps it but slows the preamplifier so that it no longer decides at +2 mV.
