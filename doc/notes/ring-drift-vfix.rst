Rising fixed point alone over-corrects the slow corner
======================================================

Failure
-------

The second attempt took ``vfix`` from about 4 kohm of res_high_po in series with a narrow lvt PMOS diode (0.42 by
1 um) at the 10 uA copy of the bias current. The diode runs in strong inversion, so its voltage rises with
temperature, and it rises more at fast than at slow: ``vfix`` runs from 1.33 to 1.45 V at slow, 1.27 to 1.43 V at tt
and 1.25 to 1.45 V at fast. The drift bench gave 23.4 % at tt and 18.8 % at fast, but 30.7 % at slow, no better than
the 30.4 % of the flat fixed point (runs ``build/try/drift-a2-tt``, ``-slow`` and ``-fast``, a working-tree
regulator on revision 91a86ce, schematic). Band 7 at 0.665 V ran at 210 MHz cold on 1.007 V and at 275 MHz hot on
1.069 V.

Cause
-----

At slow the ring at the bottom of the window drifts by only 2 to 17 % with a flat ``vfix``, and it needs the least
rise of the three corners. The rise of 0.12 V is too much there, and with the hot end anchored at 1.45 V it also
takes ``vreg`` at -40 C down to about 1.0 V, where the slow ring is close to threshold and fastest to change with
temperature. Scratch models of the ring with ``vreg`` held by a source put the best rise at slow near 0.07 V with
``vfix`` at about 1.39 V cold, at tt near 0.18 V and at fast near 0.29 V.

Fix
---

``vfix`` now blends this branch with the flat branch of the first landing, 3 to 1, through res_high_po of about 100
and 300 kohm that draw well under 1 uA from either branch. It rises by 0.07 V at slow, 0.10 V at tt and 0.14 V at
fast, and stays at most 1.45 V at 125 C. The drift bench gives 22.6 % at tt, 20.1 % at slow and 23.8 % at fast (runs
``build/try/e0-drift-tt``, ``-slow`` and ``-fast`` of revision e0811af). Why 8 % is not reached is in
``temperature-drift.rst``.
