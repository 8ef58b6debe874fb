# Rail under the pulsed load of the pump

The pump draws its charge from vpump in short events, about 10 pC in 10 ns, once every 50 ns at full rate. The rail's Miller capacitor C1 ties the gate of the pass device M6 to vpump, so a step of the mean load from near zero to 200 uA is first met by a dip of vpump equal to the rise of M6's source-gate voltage, about 0.37 V at tt. vpump then recovers only as fast as the amplifier recharges C1, with a time constant near 1/(2π·f_unity) of the loop, 1.6 to 4 us for the 40 to 70 kHz of the first rail. The mean stayed 0.25 to 0.32 V under vref + vfb for the whole window of the testbench, and during start-up vpump lagged the rising vfb by a similar amount.

## Change

The tail current sources MT1 and MT2 are four times wider, 2 uA each, and the gate stage mirrors (MNA2, MNB2) take half of the pair currents, so the gate stage draws 1 uA. C1 is 1.2 pF, which gives the same unity-gain frequency as 2.3 pF with the whole pair current at the gate. The loop's unity gain rises to 60 to 140 kHz over the corners.

Adaptive tail bias from a sense copy of M6 (a sixtieth) was tried and dropped. The long pairs need a wide linear range, because at vfb = 0 each sits 0.6 V from balance, and with more than about 2 uA a pair the tails leave saturation: vpump fell 70 mV low at 600 uA and the loop gain bandwidth under load rose less than twofold. Equal cap_cmim capacitors across the divider halves and a nulling resistor in series with C1 were also tried. The first changed the lag by 2 mV. The second made the loop unstable at 150 uA and above.

## Testbench

The rail testbench runs a transient after its ac sweep. The driver block is the static load, as in the ac sweep, with 1 uA of steady load. A switched current draws 10 pC in 10 ns every 100 ns from 0.1 us and every 50 ns from 1.05 us. The figure vpump_lag_v is the largest difference between the mean of vref + vfb and the mean of vpump over the last 0.4 us of each spacing (0.65 to 1.05 us and 1.6 to 2.0 us), at vfb = 0, 0.6 and 1.2 V. idd_rail_ua is the supply current at vfb = 1.2 V and 1 uA of load, less that load and the 1 uA bias source, so it contains the vpump divider.

## Results

Schematic, rail testbench, one `signoff sim` a corner.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase margin, worst of vfb and load (before) | 63.5 deg | 60.6 deg | 67.3 deg |
| phase margin, worst of vfb and load | 51.8 deg | 47.5 deg | 60.1 deg |
| vpump_lag_v (before) | 0.272 V | 0.247 V | 0.319 V |
| vpump_lag_v | 0.194 V | 0.159 V | 0.236 V |
| idd_rail_ua (before) | 4.15 uA | 3.86 uA | 4.78 uA |
| idd_rail_ua | 8.07 uA | 6.43 uA | 8.83 uA |
| vpump at vfb = 0 and 1.2 V, 600 uA | 1.194 and 2.394 V | 1.192 and 2.393 V | 1.193 and 2.392 V |

The binding margin is at 1 uA of load. At 3.6 V the tt run gives 52.1 deg and 0.191 V. The lag is worst at 100 ns spacing and vfb = 0 at every corner.

The lag is under the first rail's but not within 0.1 V of vref + vfb, and the rail adds about 4 uA of supply current. Any Miller-compensated rail recovers from the load step with a time constant of C1 over the amplifier's transconductance, and the margin at 1 uA of load holds the unity gain near 100 kHz, because the output pole there is set by 2 uA through M6 into the 40 pF reservoir. Meeting 0.1 V within the testbench window needs a gate that moves without a matching dip of vpump, for example C1 returned through a current buffer (a cascode node of the amplifier) instead of to the gate, which raises the output pole by about C1 over the gate capacitance. That compensation has not been tried here.

The planted fault with C1 drawn 10 um square gives 13.6 deg at tt, 4.0 deg at slow_cold and 29.4 deg at fast_hot (rail testbench on a patched copy), so the stability row fails at every corner.
