Regulator peaking with the faster pairs
=======================================

Failure
-------

With the pairs at about 500 uA a side and the Miller capacitor scaled with their transconductance to about 2 pF,
scratch AC runs of the regulator at the lock point (``build/try/regn`` on revision c11dfed, schematic) showed 2.2 to
3.6 dB of peaking in the ``vctrl`` to ``vreg`` response between 100 and 300 MHz at tt, slow and fast. Doubling the
Miller capacitor, shrinking the sinks or a resistor in series with the capacitor moved the peak but never took it
under 1 dB.

Cause
-----

Above about 200 MHz the capacitance of the wide sinks and input devices on the source nodes bypasses the
degeneration, so the pairs' transconductance rises towards that of the bare devices, several times the degenerated
value. A Miller capacitor alone loads the gate only by the pass device's small gain on the ring's load, and it
cannot hold the loop gain down over that rise.

Fix
---

A capacitor of about 5 pF from the gate to ``vdd`` sets the dominant pole, with 0.2 pF of Miller capacitance
beside it. The scratch runs then show no peaking at tt, slow and fast, and a closed-loop bandwidth of 54 MHz at slow
and 70 to 144 MHz at tt and fast, against 57 to 143 MHz before.
