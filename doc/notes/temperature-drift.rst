Temperature drift: the ring moves by about one band between -40 and 125 C
=========================================================================

Failure
-------

The drift bench at tt (run ``build/try/drift-tt``, schematic) sweeps every band at tt and 1.8 V at -40 C and at
125 C, takes the bands and ratios that the logic's guard accepts on the counts at one temperature, and locks them on
the curves of the other. Of 36 such cases 14 lock outside the 0.70 to 1.30 V control window, the worst 301 mV
outside (band 3 at N = 10 needs 1.535 V hot after calibration at 1.158 V cold), so ``drift.margin_min_mv`` is
-300.9 mV. The figure is printed on a stretch row and gates nothing, because whether the loop must stay inside the
window over temperature or the logic may recalibrate with the clock gated is not settled.

Cause
-----

At a fixed ``vctrl`` the ring runs 14.0 % (band 7) to 22.4 % (band 0) slower at 125 C than at -40 C, which is
about one band step and 0.2 to 0.4 V of ``vctrl``. The window has 0.05 V between the guard and its edges, so no
choice of guard inside the window can hold a band through the whole temperature range, which is what the design
review's R2 asked of the guard.

Fix
---

Not applied. Two directions remain, and both change the plan: a ring supply whose fixed point ``vfix`` falls with
temperature so that it cancels most of the ring's drift, or a pair of comparators on ``vctrl`` against the guard's
edges that ask the logic for a gated hop to the next band before the window is left. A third, a recalibration
with the clock gated once lock is lost, keeps the tile clock correct but stops it for a search. The logic sees
``vctrl`` only through a loss of lock, which a loop a little outside the window need not show (not simulated), so
the first two are the real choices. The model case that calibrates on the curves of one extreme and runs on those of the other
guards whichever part is built and is written with it. The case stays on the pending list; no attempt to meet it
has been recorded yet.
