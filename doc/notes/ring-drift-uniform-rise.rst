Ring drift over-corrected by a fixed point that rises 0.27 V
============================================================

Failure
-------

The first attempt at less ring drift made ``vfix`` rise with temperature by taking the weak-inversion lvt diode out
of its chain and lengthening the res_high_po to about 56 kohm, so that the rise of the bias current carries
``vfix`` from 1.20 to 1.46 V at slow, 1.23 to 1.53 V at tt and 1.28 to 1.62 V at fast between -40 and 125 C. On the
drift bench the ring drift grew to 43.7 % at tt and 76.9 % at slow, and fell only to 27.2 % at fast (runs
``build/try/drift-a1-tt``, ``-slow`` and ``-fast``, a working-tree regulator on revision 91a86ce, schematic). At
every corner the worst point is band 7 at the bottom of the window, which runs faster hot than cold. At the
slow-and-hot anchor of 1.46 V the copy device has 0.25 V, but at fast, 1.71 V and 125 C it would have 0.21 V.

Cause
-----

A change of ``vfix`` moves ``vreg`` by half as much at every ``vctrl``, while the ring needs a rise of ``vreg`` that
grows with ``vreg`` and differs by process. At slow the ring at the bottom of the window is close to the supply at
which its frequency does not move with temperature, so the 0.13 V rise of ``vreg`` there makes band 7 77 % faster
hot. Anchored at 1.46 V hot, the same rise also lowers ``vreg`` at -40 C to 0.93 V at the bottom at slow, where the
cold ring is weakest. The resistor's share of ``vfix`` rises with the bias current at every process alike, so the
rise cannot be smaller at slow than at fast.

Fix
---

The rise was made smaller, and larger at fast than at slow (``ring-drift-vfix.rst``).
