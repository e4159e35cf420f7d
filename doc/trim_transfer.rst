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
cancels, because the ladder step and the pump unit both scale with ``vdd``.

Guard and centred choice
------------------------

In counts the target of tile ratio N is T = 32 N / 3 (the 64-cycle count of a ring at 2 N x 50 MHz at
divide-by-6), and S = abs(Cgain - Cmid) is the band's count step over one ladder step, 0.3 V x vdd / 1.8. On the
straight line the count rises by k = S / (0.3 V x vdd / 1.8) per volt, and the predicted lock point is

    v(T) = Vmid + (T - Cmid) / k.

Let the ring at the other temperature extreme run faster or slower by a factor r at every ``vctrl``. The lock
point then moves to where the calibrated line reads T r or T / r, which is T (r - 1) / k higher for a slower ring
and T (1 - 1 / r) / k lower for a faster one. With lambda = r - 1, which bounds both shifts, the lock point stays
inside the window 0.70 to 1.30 V x vdd / 1.8 when v(T) + lambda T / k <= Vhi and v(T) - lambda T / k >= Vlo. The
window's half-width equals the ladder step, so both edges reduce to counts, and the supply cancels:

    T (1 + lambda) - Cmid <= S        (upper edge)
    Cmid - T (1 - lambda) <= S        (lower edge)

The ring's log gain on the line is K = k / T at the lock point, so the shift is lambda / K, the first-order form
ln(1 + d) / K for a drift d. ln(1 + d) lies between 1 - 1 / r and r - 1, and it falls short of the upper edge's
shift by about d^2 / 2 of T (0.4 counts, or 4 mV, at N = 12 for d = 8 %), so the logic takes lambda = r - 1 itself.
For a ring whose frequency at a fixed ``vctrl`` moves by at most 8 % between the extremes, lambda = 2/25. The logic
multiplies both edges by 3 for T and by lambda's denominator, 864 N <= 75 (S + Cmid) and 75 Cmid <= 75 S + 736 N,
so no case is decided by rounding. In volts the guard narrows by lambda / K at each edge, 70 to 140 mV on the
schematic's bands (log gain 0.57 to 1.09 /V), from 0.70 to 1.30 V.

Among the bands that the guard accepts, the search, the hop and the table's fallback take the one whose v(T) lies
nearest Vmid. abs(v(T) - Vmid) is proportional to abs(32 N - 3 Cmid) / S, so two bands are compared by
cross-multiplication, and a tie keeps the lower band code. The benches' calibration (``choose_band`` in
``model/loop.hpp``) takes the same band and code from the same counts, which the logic bench checks on the model's
cases.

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
