Temperature cases of the logic bench: lock points leave the window
==================================================================

Failure
-------

The logic bench's two temperature cases fail on the model cases of revision 7179ba7 (``make logic``, model around
the Verilated RTL). Calibrated at -40 C with the bands then moved to their 125 C curves, the loop holds lock through
the drift at N = 6, 9 and 12, but during the steps that follow ``vctrl`` on C1 rises to 1.596 V in band 2 at N = 12,
against 1.30 V. Calibrated at 125 C and moved to -40 C, it falls to 0.638 V in band 2 at N = 9. No lock is lost and
no search is started in either direction.

Cause
-----

The guard's allowance lambda = 2/25 covers a ring whose frequency at a fixed ``vctrl`` moves by at most 8 % between
the extremes. The ring of this revision moves by 14 to 22 % (see the note on temperature drift), so a step or a hop
that the stale table places near a guard edge locks well past the window's edge at the other temperature.

Fix
---

Not applied here. The cases are kept as failures and wait for the ring whose drift stays within 8 % (row
``ring_drift``), after which ``make model-case`` regenerates the three cases. A larger lambda is no way out: on the
tt case's bands some ring target between band 1 and band 2 (near 1030 MHz) has no band inside the guard once lambda
exceeds about 0.13, against the 0.14 to 0.22 that this ring would need (the guard's formula on the counts of
``tests/cases/model/tt.params`` with lambda varied, worked outside any bench).
