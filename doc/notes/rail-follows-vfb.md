# Rail: vpump must follow vfb

The first rail regulated vpump to twice vref with one NMOS pair. In the doubler bench, started away from
steady state, the stage 1 output switch saw 4.0 V between gate and bulk: while vout is low the stage drop
adds to the rail swing, and 2.4 V from the first event on leaves no room for it.

The rail now regulates vpump to vref + vfb, as the plan asks. Two PMOS pairs (vref against vpump/2 and vfb
against vpump/2) share one output, so vpump/2 settles where the two pairs' currents cancel, which is the
mean of vref and vfb even when both pairs are driven to their limits. NMOS pairs could not take vfb at
0 V, which is where a start-up begins. The rail bench prints vpump at vfb = 0 and 1.2 V
(1.19 V and 2.40 V at tt).
