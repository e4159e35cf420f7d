Dummy ring buffers lighter than the divider
===========================================

The two dummy ring buffers were loaded by 2.7 um MIM capacitors, about 16 fF at tt, to stand in for the CML
divider's clock input. The extracted ``cml_div2`` takes 24.2 fF at each clock input at tt, and ``clk`` and ``clkb``
now also carry 5.0 fF for their 20 um route, so the buffer on the third stage drove about 13 fF more than the other
two and the three stages were unequally loaded.

The input was measured on the extracted divider with its two converters and the loop's wire loads, biased from the
bias cell and driven in antiphase at 1.2 GHz from 0 to 1.2 V. A small AC source at the operating point and the
charge of a rising and a falling half cycle in a transient run agree within 1 fF at every corner.

====== ======== ===================== ======================
corner AC, fF   rising half cycle, fF falling half cycle, fF
====== ======== ===================== ======================
tt     24.2     24.1                  23.7
slow   25.4     26.0                  25.6
fast   22.8     22.4                  22.0
====== ======== ===================== ======================

The dummies are now 3.67 um plates, 29.2 fF at tt, equal to the divider's input and its route there. A plate
follows the kit's MIM corner in full (34.2 fF at slow, 24.7 fF at fast), while the divider's input, a coupling plate
in series with a gate node, moves less (30.4 and 27.8 fF with the route), so the dummies are 3.8 fF heavier at slow
and 3.1 fF lighter at fast. The runs are in ``build/try/ring-clkin`` (divider) and ``build/try/ring-mim`` (plate
against side).

The divider with matched outputs (revision 4386d67) carries shorter clock lines, 8.75 and 9.03 fF on its injection
gates against 15.26 and 16.08 fF, so its clock input is lighter. The same charge measurement, in scratch decks with
the bias cell, the extracted divider and converters and the loop's output wire loads (``build/try/clkin``, rising
half cycle), gives 20.4, 22.2 and 18.9 fF at tt, slow and fast, against 23.7, 25.6 and 22.0 fF for the earlier
layout in the same decks. That places the new input near 20.8 fF at tt on the earlier runs' scale, and the dummies
are now 3.41 um plates, 25.8 fF at tt, equal to it and the 5.0 fF route.
