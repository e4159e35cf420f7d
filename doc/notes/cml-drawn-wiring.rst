Drawn CML divider below its top edge at slow
============================================

Failure
-------

On the first extracted layout of ``cml_div2`` the cml bench's top edge at slow fell from 1521 MHz on the schematic to
1334 MHz, one sweep step above the 1320 MHz of ``cml_high``, and the model bench at slow measured the divider's
range up to 1320.2 MHz, so two band searches of the model drove the ring to 1327.1 MHz, outside it
(``divider_bound`` 2 events, run ``build/try/x-model-slow``). Runs: ``signoff run signoff/cml_div2.toml`` at the
merge of the layout (cml bench at tt, slow and fast: 1424.4, 1334.0 and 1851.8 MHz), extracted layout.

Cause
-----

The drawn wiring adds far more capacitance than the schematic's estimate. Magic's extraction gives 209.6 fF of
wiring in ``cml_div2`` against the 25.6 fF of the estimated wire loads, about 20 fF on each output (``qp``, ``qn``,
``ip``, ``in``) against 2.8 fF, and 15, 11 and 8 fF on each latch's tail, sense and regeneration nodes against
1.2 fF. The load RC sets the self-oscillation frequency, so the whole locking range moved down.

Fix
---

The load MIM capacitors shrink from 238 fF (10.9 by 10.9 um) to 200 fF (10.9 by 9.17 um), in the schematic and the
layout script alike. Scratch runs of the cml bench at slow on the extracted netlist with the capacitors edited to
10.4 and 10.0 um squares gave 1424.4 and 1521.0 MHz (``build/try/mim10.4-slow`` and ``build/try/mim10.0-slow``).
