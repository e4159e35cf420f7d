Regulator transfer bent at the bottom of the window
===================================================

Failure
-------

The first regulator with degenerated sinks gave every sink a drop of 0.2 to 0.3 V across its resistor. Its noise
on ``vreg`` was 54, 65 and 41 uV at tt, slow and fast (scratch runs in ``build/try/regn`` on revision c11dfed,
schematic), but ``vreg`` at ``vctrl`` = 0.665 V was 25 mV lower than before at tt and 44 mV lower at slow. The vco
bench on a version of it with the same pairs and sinks (runs ``build/try/rn-y1-vco-tt`` and ``-slow``, working
tree on c11dfed, schematic) gave a ring gain of 1.66 /V at tt and 1.91 /V at slow, against 1.14 and 1.05 /V.

Cause
-----

At the bottom of the window the ``vctrl`` side's source node (``sa2``) sits only 0.11 to 0.14 V above ``vss``.
The pair's sink then leaves saturation, sinks less than its partner, and pulls ``vreg`` down. The slope of the
transfer rises from 0.5 to about 0.78 V/V there, and the ring's gain with it.

Fix
---

Pair a has a sink reference of its own. Its sinks are twice as wide and keep 0.05 V across their resistors, so
they stay saturated down to about 0.12 V. The transfer at 0.665 V is now 7 to 11 mV below the old one, and within
5 mV from 0.79 V up. Pair a's sinks give about 14 uV of the noise at tt instead of 10 uV. The vco bench then gives
a ring gain of 1.23 /V at tt and 1.45 /V at slow (runs ``build/try/rn-q4-vco-tt`` and ``-slow``, the regulator of
revision 3617f62 on c11dfed, schematic). Both meet the 2.0 /V of ``ring_gain`` but stay above the 1.14 and 1.05 /V
of the old regulator, because the remaining bend falls on the bench's short step from 0.665 to 0.70 V. A smaller
drop in pair a's sinks did not move the point at 0.665 V and added noise at slow.
