Divider failing at 1320 MHz from a heavy clock load
===================================================

A first divider draft had 16 um injection devices, 100 fF coupling capacitors and a sense pair no wider than the
regeneration pair. In the scratch divider bench at tt with a two-inverter stand-in buffer at 1.0 V, the buffer
output at 1200 MHz swung only from 0.73 to 1.0 V into this load, and the divider failed at 1320 MHz. A buffer four
times stronger still failed there, and doubling the sense pair to 12 um only moved the edge to about 1360 MHz at
the same self-oscillation frequency. The injection devices were then cut to 8 um and the coupling capacitors to
50 fF, which lets a stand-in buffer with lvt inverters of 3/4.5 um at 1.3 V drive the divider to about 1950 MHz at tt.
