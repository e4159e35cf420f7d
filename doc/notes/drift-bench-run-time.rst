Run time of the drift bench
===========================

The first drift bench swept the 8 bands at 5 points of ``vctrl`` at -40 and at 125 C with the full-length ring runs
of the vco bench, 32 cycles each, and took 418, 420 and 437 CPU seconds at tt, slow and fast (runs
``build/try/drift0-tt``, ``-slow`` and ``-fast`` of revision 91a86ce, three at a time on this machine), against the 5
minutes aimed at for a block bench. Short runs of 14 cycles with the vco bench's bounds brought it to 278, 270 and
292 s (``build/try/drift1-*``, a working-tree bench on revision 91a86ce). Each of those runs still spends 10 ns at
its finest time step before the ring is counted, and its time step and length came from bounds up to about a third
wider than the ring needed.

The bench now runs 12 cycles, of which the last 5 are measured, and bounds each later point of a band by a rise of
at least 0.2 /V from the point below and by the curve extended from the two points below, which lies above the ring
because its gain falls with ``vctrl``. A band's second point takes its step from the band above, and its first point
lies within 15 % of the band above scaled by the period steps. With the same regulator and ring, the drift figures
move by at most 0.05 percentage points from those of 14-cycle runs (``build/try/e6-drift-*`` of revision e6b515a),
the margins by at most 1.3 mV and the counts of cases not at all, and the bench takes 171, 166 and 178 CPU seconds at
tt, slow and fast (``build/try/e0-drift-tt``, ``-slow`` and ``-fast`` of revision e0811af).
