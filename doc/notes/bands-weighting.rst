Uneven steps from a 1:2:4 band bank
===================================

With plate areas in the ratio 1:2:4, the tt sweep at 1.00 V gave band steps of 5 to 11% of frequency, and bit 2
moved the ring five times as far as bit 0 instead of four. Every open plate leaves nearly the same residual load
(its switch and wire capacitance in series with the plate), which is a larger share of the smallest plate. The bit 0
plate was enlarged and the bit 2 plate trimmed, which gives steps of 6 to 10% across the eight bands.
