Pump bench under the fitted wire rule
=====================================

Failure
-------

With the fitted wire rule on the PFD, pump, detector and bias and 25.1 fF on each route between blocks, the pump
bench at tt (20 mismatch samples, code 14, schematic) rejected 4 of the 20 samples: the middle of the three charges
lay up to 6.8 ps off the line through them, against the 5 ps that the bench allows (run ``build/try/p0-tt``).

Cause
-----

The bend was in the simulation, not in the circuit. The bench held the truncation error of its transient with
``trtol=1`` alone and a step limit of 1 ns. The PFD outputs and the pump's switch gates now carry two to three times
the wire of the old rule, so their edges are slower, and at that tolerance the integrated charge of a cycle moved by
up to 1.3 fC (40 ps at the pump's 31 uA slope). Samples 1, 8 and 12 rerun with 5 ps steps at the default
tolerances put every point within 0.7 ps of its line; the bench's own runs of the same decks had 2.8 to 6.8 ps, with
zero-charge offsets up to 4.8 ps away. In a rejected sample the marginal charge on the two sides of zero offset came
out as 40 and 25 uA, where the converged runs give 31 to 32 uA on both sides. All these comparisons were run on the
saved decks of ``build/try/p0-tt`` with the sign-off's ngspice set-up (scratch folders ``build/try/acc1``, ``acc8``,
``acc12`` and ``probe1``).

Circuit changes had not removed the error at the bench's tolerance in an earlier trial of this issue: switch drivers
of twice the width, drivers skewed so that each steering pair makes before it breaks, 5.0 fF routes with the PFD
beside the pump, and a PFD output stage of twice the width each left 2 to 4 samples rejected. Those changes were not
kept.

Fix
---

``benches/pump.sp`` adds ``reltol=1e-4`` to ``trtol=1``. On samples 1, 8 and 12 (three taps each) the zero-charge
offsets then lie within 0.6 ps of the 5 ps runs and every point within 0.9 ps of its line, for about a quarter of the
5 ps runs' time. The 5 ps residual guard is unchanged. Run ``build/try/p1-tt`` (tt, 20 samples): no sample rejected,
``phase_error_pump`` met on the schematic at -86.8 to 67.7 ps against the limit of 100 ps either way, residuals 0.15
to 0.89 ps. The bench's processor time rises from 205 s to about 340 s at tt (13.2 to 20.1 s a sample).

The wider offsets (-75.4 to 65.5 ps before the wire rule) come from the slower PFD edges: the reference's path from
its flip-flop to the pump's up switch now takes about 400 ps at tt. The row is met with 13 ps to spare at tt; it is
measured at tt only.
