Whole-loop runs: the held operating point fought the bench's own sources
========================================================================

Failure
-------

In the CI run of revision a85ba6b (schematic, all three corners) the hold run's judged reference edges landed
where the pre-run predicted, yet the net pump charge over the first judged cycle was 29.1, 4.2 and 4.1 fC at tt,
slow and fast against the 11.0 fC of a 200 ps move, and the pre-run's ring ran 1.88 % (tt) away from the
stand-in where the epsilon run had found 0.07 %. The filter's charge at tt rose by 76 fC in the first 5 ns and by
35 to 52 fC in each following cycle, while the reference still repeated the feedback one inverter delay later and
should have given a small charge of the other sign.

Cause
-----

The operating point of the first whole-loop run (the latency run, pump off) is held as .ic in every later run so
that the dividers and latches start alike. It held every node but the pump's own and the preset ones, so it also
held the bench's top-level nets that sources drive: the pump enable (0 V from the pump-off run), its source side
and the reference source. In the pump-on runs the .ic held the enable low against its 1.8 V source through
1 kohm (the source's branch carried -1.8e10 A in the operating point), so every pump-on run started with the pump
switching on at time zero and kicking the filter.

Fix
---

Only nodes inside the loop (``xdut.*``) and the loop's outputs ``fb`` and ``clkout`` are held; the bench's own
top-level nets follow their sources. The pre-run at tt then carried -3.4 fC a cycle while the reference followed
the feedback, the ring's residual against the stand-in fell to -0.12 %, and the hold run's charge was 10.87 fC
against 11.00 fC with no count error (run ``build/me/lock-tt``, schematic; the lock bench printed
``lock.locked`` = 1).
