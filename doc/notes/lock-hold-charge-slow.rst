Hold charge at slow with the quiet regulator
============================================

Failure
-------

With the quiet regulator the lock bench at slow no longer meets the lock definition's charge check: the hold
run's net pump charge in the first cycle after the 200 ps move is 9.93 fC against the expected 14.50 fC
(Icp x 200 ps), outside the bench's 30 % tolerance, where the old regulator gave 11.71 fC. The settle run still
locks (-4.47 ps), the hold run has no count errors and the detector stays quiet. tt (10.59 of 12.0 fC) and fast
(12.54 of 10.5 fC) pass. Runs: the CI run of bc3d321 (``build/signoff/lentick/spec/lock/slow`` in a clean clone),
schematic.

Attempts
--------

1. The CI run of bc3d321 (pairs 900 um, C2 about 0.14 pF drawn): 9.93 fC.
2. vfix behind 100 kohm and 16 pF against the supply ripple (run ``build/try/e1-lock-slow`` of the circuit branch
   before 92df4be was committed): 9.87 fC.
3. The same with C2 back at 0.74 pF, so that most of the capacitance on ``vctrl`` lies inside the filter again,
   where the bench's ``ifilter`` probe sees it (run ``build/try/e2-lock-slow`` in a second worktree): 9.60 fC.
   The model bench then misses ``phase_margin`` at slow (52.4 deg, run ``build/try/e4-model-slow``), so C2 stays
   at 0.14 pF.

Cause
-----

Not established. Attempt 3 shows that the missing charge is not current into the regulator's input capacitance
that the filter probe misses. No run has yet separated the pump's own output at slow from the regulator's pair
a, whose gate capacitance now holds about 0.7 pF on ``vctrl`` at 10 MHz to a source node that is not ground.

Fix
---

None yet. ``lock_corners`` is on the pending list with the best figure of the three attempts.
