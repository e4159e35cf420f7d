Step settling at slow: hops preset to Vmid, and the filter zero's tail
======================================================================

Failure
-------

The model bench's ``step_settle_us`` at slow was 3.02 us with the log-scale trim (run ``build/modelbench/slow``)
against at most 3 us. With the linear trim in place the same parameters gave 3.38 us (``lentick-model figures`` on
that run's ``params.txt``), worst on the hop from N = 7 in band 1 to N = 6 in band 2.

Cause
-----

Two things add up. A hop preset ``vctrl`` to Vmid before the new band was released, and in the slower band N = 6
lies 0.15 V below Vmid, so the loop started 26 % off frequency and slipped cycles before it settled. After any
step the last part of the settling is the tail of the filter zero, with a time constant close to R C1: 0.53 us at
slow, where the resistor and the MIM plates are both at their high end. A tail that starts near 1 % needs about
4.6 time constants to reach 100 ppm.

Attempts
--------

1. Linear trim and guard (see the trim transfer): bandwidth and phase margin met at every corner, but the slow
   step rose from 3.02 to 3.38 us, because the trim no longer runs high at slow and the loop is slower there.
2. Hops keep ``vctrl`` and the pump running through the band change instead of a preset to Vmid (the sequencer's
   HOP_TRIM and HOP_QUIET states). The next band at the old ``vctrl`` starts within about 10 % of the new target.
   Slow 3.14 us (worst now 9 to 10, band 1 to 0), tt 2.46 us, fast 1.78 us.
3. C1 from eleven to nine 5 pF plates (55 to 45 pF), which moves the zero from about 0.36 to 0.44 MHz at tt and
   shortens the tail by the same factor, at a cost of about 1 deg of phase margin. On the same parameters with C1
   scaled by 9/11 the model gave 2.68 us at slow, 2.10 at tt and 1.54 at fast, and 58.1 deg of phase margin at
   slow. The model bench figures on the changed schematic are in the README.

Fix
---

Attempts 2 and 3 are kept. The plan's filter (8 kOhm, 55 pF, 0.95 pF) and its hop with a preset to Vmid are
changed by this note.
