Ring buffer output not crossing vreg/2
======================================

On the scratch ring bench at tt, band 0 and 0.70 V, with a 50 fF stand-in load on each output and a first inverter
of 1.0/1.5 um driving an output inverter of 3/4.5 um, the ring ran at about 300 MHz but the clock output swung only
from 0 to 0.33 V, so it never crossed half of vreg. At 0.70 V the lvt NMOS carries about 14 uA/um, and the first
inverter could not slew the output stage's gates within half a period. A weak cross-coupled keeper on the outputs
made it worse at 1.0 V, where the output stayed between 0.52 and 0.91 V. The buffer now has a 1.5/2.5 um first
inverter, a 3/5 um output inverter and no keeper, and it swings rail to rail at both ends of the window in bands 0
and 7 at all three corners.
