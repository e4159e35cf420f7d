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

Not established. The regulator's own pole in the model moved up (108 MHz at slow, 170 MHz at tt), which should
add phase, and its gain from ``vctrl`` stays at 0.49 V/V. The bandwidth rises with the oscillator's gain, and the
vco bench at slow gives a ring gain of 1.45 /V against 1.05 /V before, from the bend that is left at the bottom of
the window (``regulator-noise-window-bottom.rst``). That is the likely cause, but no run has separated it from the
larger input capacitance on ``vctrl`` (1.22 pF in the model at slow, 1.14 pF at tt), which was matched by a
smaller C2 at tt only.

Fix
---

Not applied. The bottom of the transfer needs a sink on the ``vctrl`` side that stays saturated at about 0.13 V
with a resistor drop, or a pair whose source sits higher at 0.665 V, without the noise of an undegenerated sink.
