Trim and guard on a linear frequency scale
==========================================

This is a proposed change of the gain trim and of the band guard. It is not built yet; the logic in ``rtl/``
still follows the logarithmic rule below.

Calibration counts the chosen band for 64 reference cycles with the TSPC divider at 6, at Vmid and at one gain
point (Vlo for a band whose Vmid count is above the 900 MHz count, Vhi for the others). A count C stands for a
ring frequency F = C x 12 x 50 MHz / 64. The ladder's taps are 0.70, 1.00 and 1.30 V x vdd / 1.8, so the two
counts are 0.3 V x vdd / 1.8 apart.

Present rule
------------

The band's local gain at the target ring frequency f = 2N x 50 MHz is interpolated on a logarithmic scale,
K(f) = f ln(Ca / Cb) / (Va - Vb), and the pump code is Icp = G x 2N / K(f) with G the loop constant. Because K(f)
is proportional to f, the code does not depend on N. The guarded window takes the predicted ``vctrl`` of a target
on the same logarithmic line and accepts 0.75 to 1.25 V.

Why it changes
--------------

The ring now runs on ``vreg`` = (``vctrl`` + ``vfix``) / 2 with ``vfix`` about 1.44 V (see the oscillator
transfer), and over the window its frequency is nearly linear in ``vctrl``: F(v) is close to a + b v with the
intercept well below the window. A logarithmic chord through two such points reads the gain at f as b f / Fg,
with Fg between the two counted frequencies, so it errs by the ratio of the target to that mean. The schematic
benches show 29.5 to 44.9 % worst chord error over 0.75 to 1.25 V, a trim error of +31 % at slow in the lock bench,
and the loop model misses the bandwidth window at tt and slow (1.93 to 3.84 MHz against 2.25 to 3.75 MHz) and the
phase margin at slow (54.0 deg). At fast the logarithmic guard puts a 600 MHz ring outside band 7's window, which
the ring reaches at about 0.83 V, so a step to N = 6 ends in a calibration failure.

Proposed rule
-------------

Both uses take a straight line through the two counts.

    K = (Fa - Fb) / (Va - Vb)                      (Hz/V, the same at every N in the band)
    Icp = G x 2N / K = G x 2N x (Va - Vb) / (Fa - Fb)
    v(T) = Va + (T - Fa) (Vb - Va) / (Fb - Fa)      (predicted vctrl for a target ring frequency T)

The code now grows with N, from 6 to 12 by a factor of two inside one band, and is recomputed at every ratio as
before. In counts, with the 0.3 V step, code = round(c0 x N / (Ca - Cb)) for a Vlo gain point and
round(c0 x N / (Cb - Ca)) for a Vhi gain point, where c0 = 2 G x 0.3 V / (600 MHz / 64 x 2.5 uA) = 59.4. The
supply still cancels, because the ladder step and the pump unit both scale with ``vdd``. The guard accepts a
target whose predicted ``vctrl`` lies within 0.25 V x vdd / 1.8 of Vmid, which in counts is
abs(T - Ca) <= (5 / 6) abs(Cb - Ca).

Resolution and limits
---------------------

With counts 64 cycles long, a band's two counts differ by about 18 to 35 (a gain of 0.55 to 1.1 GHz/V over
0.3 V at 9.4 MHz a count), so one count of difference is 3 to 6 % of the trim. The code's range is 1 to 31, and a
trim that asks for more than 31 is limited there, which lowers the bandwidth. At the top of band 0 the ring's gain
is lowest (about 0.55 GHz/V at tt) and N = 12 asks for about 100 uA, above the largest code of 77.5 uA.
