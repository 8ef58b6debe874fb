# The Dickson comparison read two rising outputs

Symptom. The dickson_advantage figure fell from 2.62 V to 1.53 V in a clean-clone CI check, and the
bench's log showed that gmin and source stepping had both failed before ngspice found its operating
point by its transient fallback.

Cause. The fallback drops every initial condition. Both pumps then started from their rest state (the
ullboost pump's output at 0.9 V) and were still rising through the 2 to 4 us window, so the figure was
the difference of two ramps. A 10 us run of the same deck at slow_cold (schematic phase_gen and rail,
doubler and driver extracted) showed the ullboost pump reaching 7.96 V and the Dickson baseline 5.16 V.
The operating point failed because the start given to it, vout at 6.8 V with vmid at 4.6 V, is far from
any state of the pump. A start at 7.9 and 5.3 V converges at once.

Fix. The deck starts both outputs near where they settle, and the figure is printed only when each
output moves by less than 20 mV between the two halves of the window, so a bench that measures a ramp
gives no value. ``signoff sim signoff/ullboost.toml dickson`` then gave 7.975 V against 5.153 V, a gain
of 2.82 V, with drifts of 11 and 7 mV.
