# Pump block run stopping at nbias

The first pump deck of the power model's block simulations ran under the configuration's reltol=3e-4 and stopped at tt with a time step too small, reported at nbias, 5 ns into the sixth event (607 ns). In that deck nbias feeds the rail and phase_gen through the bias cell, as in the whole circuit, but the comparator is absent.
The deck now sets reltol=1e-4, as the comparator bench does for the same symptom, and runs through all eight events and the idle clocks at tt, slow_cold and fast_hot (one `signoff sim` of model_agreement a corner, about 25 s of one thread a level). The cause inside the solver was not found, and the deck has not been run under mismatch.
