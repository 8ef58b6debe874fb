# Latch offset at fast_hot

With a strong latch tail (w=4 l=0.4) the offset sigma at fast_hot was over 3 mV, most of it from the latch.
The preamplifier gain falls from 21 at tt to 10 at fast_hot, where rhigh is at its bcs corner and 125 C, and its output sits near 0.7 V, so the latch input pair ran with a large overdrive and little gain over the regeneration devices.
A weak tail (w=1 l=1) and wider latch inputs with their bulk at vdd lower that overdrive. The offset sigma at fast_hot came down to 1.3 mV in 30 samples, and the decision at slow_cold grew from 1 ns to 5 ns, inside the 10 ns budget.
