Loop phase margin at slow with the quiet regulator
==================================================

Failure
-------

With the regulator of revision 3617f62 the model bench gives a phase margin of 53.9 deg at slow against the 55
deg of ``phase_margin``, and a largest bandwidth of 3.62 MHz, where the old regulator gave 57.9 deg and 3.11 MHz
(run ``build/try/rn-f-model-slow``, schematic). At tt the same bench gives 58.9 deg and 2.57 to 3.13 MHz (run
``build/try/rn-f-model-tt``).

Cause
-----

Pair a's sinks left saturation at the bottom of the window. At slow and 0.665 V on ``vctrl`` the ``vctrl`` side's
source sat at 0.14 V, and with 0.06 V across its degeneration resistor the sink kept 0.078 V against a saturation
voltage of 0.098 V (scratch operating point on the regnoise bench's load). Its current then fell with ``vctrl``,
which adds to the pair's own transconductance on that side only, so the regulator's slope from ``vctrl`` to ``vreg``
rose from 0.49 to 0.68 below about 0.72 V (0.52 with the old regulator). The band table then accepted band 1 at
N = 7 at 0.723 V, where the ring's local gain is 18 % above the trim's chord, and that case set the 53.9 deg.

Fix
---

The four pair devices are three times as wide and at 0.35 um instead of 0.5 um (900 um), which lowers their
gate-source voltage by about 40 mV at slow and keeps the slope within 0.03 of the old regulator's down to 0.68 V.
Their input capacitance is about 0.7 pF at 10 MHz, taken out of the drawn C2, which is now about 0.14 pF. The model
bench then gives 58.3 deg at slow and 59.2 deg at tt (runs ``build/try/w9-model-slow`` and ``w9-model-tt``,
schematic), and the regnoise bench 68.2 uV at slow (run ``build/try/w9-regnoise-slow``).
