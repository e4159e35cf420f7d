CPU tally of CI
===============

The figures below come from one ``bash .ci/run`` of revision 4adb76b in a clean clone beside the project with an
empty HOME (2026-12-23), the first with the drawn CML divider and converter simulated from their extracted layout
and with ``signoff/cml_div2.toml`` run before ``signoff/lentick.toml``. CI took 2200 s of wall time on 8 cores,
and 11,812 s of user time and 237 s of system time, 12,049 CPU seconds in all. That misses the 10,000 allowed.
``signoff run`` spent 651 s of wall time on the three planted faults of the loop's configuration and 2 s on the
layout fault. The run of 72e01a5 an hour earlier, still on the schematic divider, took 1964 s and 11,376 CPU s.

The machine's speed moved by more than the cuts did. One fixed deck, the divider bench's ratio-6 run at 660 MHz at
tt (about 3,400 time points), took 11.3 s of user time at 19:20, 14.1 to 18.8 s at 19:53 and 16.0 to 21.3 s at
21:32 on the same machine with no other simulation running at the last two times. The same benches took 20 to
30 % more CPU time in this run than in the CI run of 8b03dd3 four hours earlier (10,091 CPU s), although this
revision does less work than 8b03dd3:

- the detector deck's threshold search takes seven halvings of its 1 ns span (8 ps) instead of ten, 17 trials
  instead of 23, in the detector bench and in the model bench;
- the agree bench reads the transistor ring at rest from the first 30 ns of its latency run, which starts from the
  same ``vctrl`` with the pump off, and no longer makes a separate 30 ns epsilon run;
- the lock bench's settle run holds 170 reference cycles instead of 250. The 250-cycle runs had come within 2 ps of
  their end by cycle 102 at the latest.

Earlier cuts: the calibration's start steps and the oscillator fit runs
bounded to 15 % about the frequency expected there, the settle deck on the sparse solver
(``doc/notes/settle-klu-iterations.rst``), and 16-cycle ring runs for the model bench's tuning table.

Every bench runs on ngspice's KLU solver except the regnoise deck and the lock bench's settle run, which select the
sparse solver.

Benches
-------

Each bench prints the processor time of its ngspice runs as ``cpu_s``. The preset and detector benches print none.

========= ======= ======= ======= ====================================================================
bench     tt      slow    fast    budget
========= ======= ======= ======= ====================================================================
lock      736     631     719     20 minutes a corner
agree     597     500     620     20 minutes a corner aimed at, 30 allowed
ratio     335     309     337     the bench's minutes in signoff/lentick.toml
model     288     315     319     20 minutes
ripple    292     227     360     the bench's minutes in signoff/lentick.toml
vco       223     252     324     the bench's minutes in signoff/lentick.toml
divider   226     203     255     the bench's minutes in signoff/lentick.toml
drift     226     223     233     the bench's minutes in signoff/lentick.toml
cml       144     132     143     in each of the two configurations
regnoise  92      81      89      10 minutes
pump      174                     20 samples at tt only, the sum of their ``cpu_s``
========= ======= ======= ======= ====================================================================

All figures are CPU seconds.

Faults
------

A fault reruns the bench of the row that must catch it at every corner: the search fault reruns the logic bench, the
pump-reference fault the model bench three times, and the ratio-bit fault the divider bench three times. Their
processor time is inside the total above and is not printed on its own; from the benches' own figures it is about
1,600 CPU s.
