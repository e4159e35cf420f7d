Trim and guard on a linear frequency scale
==========================================

Calibration counts the chosen band for 64 reference cycles with the TSPC divider at 6, at Vmid and at one gain
point (Vlo for a band whose Vmid count is above 99, Vhi for the others). A count C stands for a ring frequency
F = C x 12 x 50 MHz / 64. The ladder's taps are 0.70, 1.00 and 1.30 V x vdd / 1.8, so the two counts are
0.3 V x vdd / 1.8 apart.

Rule
----

The ring runs on ``vreg`` = (``vctrl`` + ``vfix``) / 2 with ``vfix`` about 1.44 V (see the oscillator transfer),
and over the window its frequency is nearly linear in ``vctrl``. The trim and the guard therefore take the
straight line through the two counts.

    K = (Fa - Fb) / (Va - Vb)                      (Hz/V, the same at every N in the band)
    Icp = G x 2N / K = G x 2N x (Va - Vb) / (Fa - Fb)
    v(T) = Va + (T - Fa) (Vb - Va) / (Fb - Fa)      (predicted vctrl for a target ring frequency T)

The code grows with N, from 6 to 12 by a factor of two inside one band, and is recomputed at every ratio. In
counts, code = round(c0 x N / abs(Cmid - Cgain)) with c0 = 2 G x 0.3 V / (600 MHz / 64 x 2.5 uA) = 59.4. The supply
cancels, because the ladder step and the pump unit both scale with ``vdd``. The guard accepts a target whose
predicted ``vctrl`` lies within 0.25 V x vdd / 1.8 of Vmid, which in counts is 2 abs(32 N - 3 Cmid) <= 5
abs(Cgain - Cmid).

Resolution and limits
---------------------

With counts 64 cycles long, a band's two counts differ by 16 to 35 on the schematic's bands, so one count of
difference is 3 to 6 % of the trim, and a difference read two counts off (P5 of the design review) moves the trim
by up to 12 %. The model bench runs the trim on the counts that it simulates in eight phases of the count window,
so that error is inside its bandwidth figures. The code's range is 1 to 31. On the model bench's parameters the
largest code that the rule asks for is 31.7 (N = 8 in band 2 at slow, counts 73 and 88, run
``build/try/model-slow``), which is limited to 31 and runs that one point 3 % low; everywhere else the code stays
inside the range.

History
-------

The plan interpolated on a logarithmic frequency scale, K(f) = f ln(Ca / Cb) / (Va - Vb), which fits a ring that
is exponential in ``vctrl``. On this ring it erred by 29.5 to 44.9 % (the vco bench's chord figure at the time),
and the loop model missed the bandwidth window at tt and slow and ended a step to N = 6 at fast in ``cal_fail``
(see the design note on the log-scale chord). The linear rule was read by one reviewer before it was built
(findings P1 to P6 in the design review).
