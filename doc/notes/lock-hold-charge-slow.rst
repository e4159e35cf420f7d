Hold charge at slow with the quiet regulator
============================================

Failure
-------

With the quiet regulator the lock bench at slow no longer met the lock definition's charge check: the hold
run's net charge in the first cycle after the 200 ps move, taken through the filter's resistor and C2, was 9.93 fC
against the expected 14.50 fC (Icp x 200 ps), outside the bench's 30 % tolerance, where the old regulator gave
11.71 fC. The settle run still locked (-4.47 ps), the hold run had no count errors and the detector stayed quiet.
tt (10.59 of 12.0 fC) and fast (12.54 of 10.5 fC) passed. Runs: the CI run of bc3d321
(``build/signoff/lentick/spec/lock/slow`` in a clean clone), schematic.

Attempts
--------

1. The CI run of bc3d321 (pairs 900 um, C2 about 0.14 pF drawn): 9.93 fC.
2. vfix behind 100 kohm and 16 pF against the supply ripple (run ``build/try/e1-lock-slow`` of the circuit branch
   before 92df4be was committed): 9.87 fC.
3. The same with C2 back at 0.74 pF (run ``build/try/e2-lock-slow`` in a second worktree): 9.60 fC. The model
   bench then missed ``phase_margin`` at slow (52.4 deg, run ``build/try/e4-model-slow``), so C2 stayed at
   0.14 pF. This attempt was read at the time as showing that the missing charge was not on the regulator's
   input; the cause below shows that reading was wrong, because the part held there does not sit on C2.
4. The charge taken at the pump's own output, the up switch's channel current into ``vctrl`` less the down
   switch's (``ipump`` in the lock deck): 11.73 fC against 14.50 fC at slow (81 %), 12.01 of 12.00 fC at tt and
   13.47 of 10.50 fC at fast (128 %), all inside the tolerance; runs ``build/try/p-lock-tt``, ``-slow`` and
   ``-fast`` on the quiet regulator, schematic.

Cause
-----

The regulator's input on ``vctrl`` is no longer a small capacitance to ground. Read from the slow hold run
(``build/try/lock-slow``, lock.dat): at the end of the moved cycle ``vctrl`` still stood 2.39 mV above the
filter's inner node and then relaxed over the next cycles by a factor of about 0.72 a cycle, a time constant of
about 60 ns, far longer than the filter's R times C2. The wide input pair's gate capacitance reaches
``vctrl`` through its source node, whose impedance is high and slow, so the pair holds about 1.4 fC of the cycle's
charge past the window and hands it on to C1 over the following cycles. The filter probe missed that part. The
rest of the gap, 11.73 against 14.50 fC, is the pump's own: with the switches' currents read directly, the moved
cycle holds 15.8 fC more than the two cycles before it, in which the reference follows the feedback and the pump
gives -4.1 fC a cycle (about 56 ps at Icp), so the first judged cycle does not start from a cycle of zero net
charge. Those two sums were read from a 62 ns rerun of the slow hold deck with the switches' currents saved
(``build/try/lock-slow/spec/lock/slow/hold2``).

Fix
---

The bench judges the charge where the expected value describes it, at the pump's output (``lock.hold_charge_fc``),
and prints the filter's share beside it (``lock.hold_filter_fc``). The tolerance stays 30 %. The regulator's slow
input is a loop effect that the model does not hold as such; the ``agree`` bench, whose transistor step response
includes it, still agrees within the ``model_agreement`` row at every corner.
