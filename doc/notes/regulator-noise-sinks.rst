Regulator noise with plain tail sinks
=====================================

Failure
-------

The first attempt at less noise on ``vreg`` scaled both input pairs to about 16 times their current (300 uA a side)
and their degeneration down to about 1.8 kohm, and took the tail sinks from a reference of their own at a lower
gm/I (10.6 instead of 17.8). A scratch ``.noise`` run at the lock point of tt (ring as its mean load, ``vctrl``
held through the filter, ``build/try/regn`` on revision c11dfed, schematic) gave 95 uV from 1 to 25 MHz against
292 uV before. The four sinks alone still gave 70 uV, a third of it flicker, and the output mirror 35 uV.

Cause
-----

A sink's current noise reaches ``vreg`` through a quarter of the degeneration resistance, so its share falls only
with the square root of the pair current at a fixed I R. The kit's models give the sinks about two and a half times
the channel noise that their gm alone would give, and the sink on the ``vctrl`` side must keep a knee below about
0.15 V, so its gm/I cannot be lowered much further.

Fix
---

Every sink has a res_high_po in its source. Its noise is then close to that of the resistor, 4kT I over the drop,
which is several times below that of the device at the same current. The output mirror moved to l = 2 um for less
flicker, and the cascode gate is filtered against the noise of its bias. The sinks then fell to under 10 uV each
at tt.
