Hold run: output edges level with the feedback edges were counted in the wrong cycle
====================================================================================

Failure
-------

The lock bench at slow (run ``build/me/lock-slow``, schematic, revision 1d52df3) printed 3 hold-run count errors
and ``lock.locked`` = 0, although its settle run had locked and settled and the hold run's charge had the right
sign and size (8.45 fC against 11.0 fC). Every feedback cycle of the hold run was 19.95 to 20.01 ns long and held
12 tile-clock and 12 output-buffer edges when counted from the waveform by a short script.

Cause
-----

The output buffer and the TSPC divider are both driven by the same tile-clock edge and have nearly the same delay:
at slow every rising output edge lay within 0.4 ps of a rising feedback edge, alternately before and after it.
The count took the output edges from one feedback edge up to the next, so an output edge just before a feedback
edge fell into the cycle before, and the counts read 13, 12, 12, 12, 11, 12, 13, ... The fault was in the
measurement, not in the loop.

Fix
---

``count_errors`` now counts the output edges of a feedback cycle in a window as long as that cycle, opening half a
tile period before the output edge nearest the feedback edge, so the window's ends lie as far as possible from any
output edge. A unit test repeats the case (output edges 0.3 ps either side of the feedback edges) and one with an
output edge missing. The lock bench at slow with this count (run ``build/me/lock-slow2``) printed no count error and ``lock.locked`` = 1.
