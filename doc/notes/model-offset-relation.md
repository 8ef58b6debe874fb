# Comparator offset drift that the preamplifier does not explain

Symptom. The model first took each sample's comparator offset at the corner from the relation
V_os = V_os,pre + V_os,latch / A_pre, with the latch offset found by bisection at 3.3 V and 27 C and the
preamplifier's offset and gain from operating points at the corner. At fast_hot, full bisections of
samples 3, 7 and 11 at 3.6 V and 125 C put the offset 0.38 to 1.01 mV above that prediction, always
in the same direction. At slow_cold, samples 1 to 3 agreed within 0.11 mV. At the output, 1 mV is
0.08 %, a sixth of the trimmed_output limit.

Cause. Not traced. The preamplifier's gain falls from about 16 at 3.3 V and 27 C to about 10 at
fast_hot, so anything that the relation leaves out (a latch offset that moves with temperature, the
kickback into the preamplifier's outputs, the preamplifier's state at the strobe rather than with the
clock high) counts more there.

Fix. The model bench bisects the offset at both conditions. The relation only centres the second
search, and the bench prints how far the bisection found the offset from it
(offset_relation_error_max_mv): 0.25 mV at slow_cold and 0.99 mV at fast_hot over 24 samples
(signoff sim, model bench, schematic blocks).
