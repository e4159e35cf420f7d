Regulator output stuck above 1 V with a mirror load
===================================================

The first two-pair regulator hung both input pairs on one PMOS mirror and took the pass device's gate from the
mirror's output, as the single-pair regulator did. The drain of the ``vfix`` device is then the pass gate, and it
must stay a saturation voltage above that device's source, which sits at ``vfix`` less one gate-source voltage. With
the ``vctrl`` pair's source still above its sink's knee at 0.665 V, the gate could not go below about 1.0 V. In
scratch AC runs of the regulator on a 900 ohm load (build/osc/scratch), the closed-loop bandwidth at slow fell to 31
MHz at ``vctrl`` = 0.665 V and 15 MHz at 1.30 V, PSRR at 1 MHz was 19 dB at tt, and the ``vctrl`` side's sink went
into triode, so that ``vreg`` moved 0.67 V/V instead of 0.5 V/V at the bottom of the window.

The pairs now fold into PMOS cascodes, so their drains sit 0.2 to 0.3 V below ``vdd`` and the output, taken from the
cascode and an NMOS mirror, can pull the gate down to about 0.3 V. The sinks were widened to keep their knee below
0.12 V. The same scratch runs then gave 68 MHz or more and 34 to 37 dB at tt, slow and fast across the span, with a
slope of 0.46 to 0.5 V/V.
