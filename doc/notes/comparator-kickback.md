# Comparator kickback into vfb and vref

The first latch inputs (w=2 l=1, and a 0.6 MOhm load) kicked the preamplifier outputs by 0.5 V at each edge of clk_hv, and the inputs vfb and vref by 30 mV to 75 mV for about a nanosecond.
The channel charge of the latch input pair appears and disappears on the high-impedance preamplifier outputs, and the input pair couples it onto vfb and vref through its gate to drain capacitance.
The latch input pair and the load were then resized for offset, and the kick grew again. In the final cell (at tt, vout = 6 V) vfb and vref dip by up to 117 mV for about 1 ns after the rising edge of clk_hv and rise by up to 37 mV after the falling edge. Both are back within 1 mV 20 ns later, well before the next decision, and the offset bench includes the effect. The rail also takes vref and vfb, and sees these spikes.
