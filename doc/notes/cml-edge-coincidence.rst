Divider judged failing where its output edge meets an input edge
================================================================

Failure
-------

With the drawn ring buffer in the loop configuration's cml bench at slow (``signoff sim signoff/lentick.toml cml
--corner slow``, ``build/try/b09-cml-slow``, revision a18b759, schematic with the drawn cells extracted), the
divider was judged to fail at 1170 MHz on the lowest buffer supply (1.233 V) and to divide at 1200 and 1320 MHz on
higher supplies, so ``cml.fin_hi_mhz`` fell from 1521.0 to 1095.7 MHz against the 1320 MHz of ``cml_high``. The
failing run's tile clock held a steady 1709.4 ps period, twice the input's 854.7 ps, with one 1726.5 ps period
where the time step caught an edge late. ``crossing_cml_slow_cold`` showed the same pattern on revision 7ecaafc: a
failure at 1170 MHz on one supply with division above it.

Cause
-----

``divides_by_two`` counted the input edges that precede each output edge and required two per output period. The
delay from the input through the buffer, the divider and the converter put the output edge within a time step of
an input edge at that frequency, so the count alternated between one and three, and a divider that divided was
called a failure.

Fix
---

The check now takes the input period over the judged span, requires every output period within the tolerance of
two of them, and requires the output edges' phase against the input to stay within the tolerance around its mean
on the circle, so an edge on either side of an input edge counts the same. A unit test places output edges on the
input edges a picosecond to either side and fails the old check. The same function serves the model bench's
divider range and ``make locking-range``.
