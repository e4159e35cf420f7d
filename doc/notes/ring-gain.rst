Ring gain above the plan
========================

The vco bench at tt gives a gain over frequency of 2.3 /V near 1 GHz and 4.9 to 7.5 /V between 0.70 and 0.80 V,
against the plan's 1.3 /V, and every band spans about 200 to 1700 MHz across the control window. The ring's lvt
devices work close to threshold at the bottom of the window, where their current rises about 16 times from 0.70 to
1.30 V. Two consequences follow. The gain trim interpolates each band's gain on a logarithmic scale from Vmid and
its gain point, and the curve bends between them, so at tt the trim read 4.4 GHz/V in band 0 where the local gain
at 1.2 GHz is about 2.7 GHz/V, which sets Icp about 40% low. The gain points also take the ring outside the CML
divider's range (347 MHz at Vlo in band 0 at tt). The ranges and overlap of the specification hold with wide
margin, and the loop locks with the lower Icp, so the ring is kept for now. The fix is a ring whose frequency
follows vreg more gently, so that the bands carry the range as planned.

The regulator now places vreg halfway between vctrl and a fixed point near 1.44 V, so vreg stays between 1.05 and
1.42 V over the whole span and the ring never runs near threshold. The band bank was made three times larger, so
that the bands move the ring 3.0 times at a fixed vreg and carry the range. On the vco bench (schematic) the highest
gain over frequency is now 1.05 /V at tt, 1.09 /V at slow and 1.00 /V at fast, and the lowest in the window is
0.54 to 0.57 /V, at the top of band 0 (runs in build/osc/vco-tt, -slow and -fast). The trim's chord still differs
from the local gain by up to 34% at tt and 45% at slow within 0.75 to 1.25 V, because the gain falls by about 1.7
times across the window.

