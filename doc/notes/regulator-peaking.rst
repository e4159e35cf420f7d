Regulator peaking with the folded output
========================================

With the folded cascode in place and only the pass device's own gate capacitance as compensation, scratch AC runs of
the regulator on a 900 ohm and 1 pF load (build/osc/scratch) showed 8.9 dB of peaking in the ``vctrl`` to ``vreg``
response at tt and ``vctrl`` = 0.70 V, and 8.4 dB at fast, where the pass device is saturated and the loop gain is
highest.

A capacitor from the gate to ``vdd`` removed the peaking but cut the bandwidth at the top of slow, where the pass
device is in triode, to 33 MHz for 0.45 pF. The NMOS output mirror, whose pole was estimated near 270 MHz at l = 1
um and 10 uA, was shortened to l = 0.5 um, which alone brought the peaking down to 5.4 dB. A 60 fF MIM capacitor
from the gate to ``vreg`` was then added. Its Miller effect scales with the pass device's gain, so it damps the loop
at the bottom of the span and at fast while the top of slow keeps its bandwidth. The same runs now give at most 0.5
dB of peaking at tt, slow, fast and both crossings, a bandwidth of 62 to 229 MHz, and a PSRR at 1 MHz of 33 to 36 dB
at tt, slow and fast, 1 to 2 dB less than without compensation.
