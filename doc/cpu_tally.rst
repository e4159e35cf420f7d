CPU tally of CI
===============

The figures below come from one ``bash .ci/run`` of revision 72e01a5 in a clean clone beside the project with an
empty HOME (2026-12-23, schematic with estimated wire loads). CI took 1964 s of wall time on 8 cores, and 11,160 s
of user time and 215 s of system time, 11,376 CPU seconds in all. That misses the 10,000 allowed and the 9,500 aimed
at. ``signoff run`` spent 595 s of wall time on the three planted faults. A layout
script was being written on the same machine during the run, with short DRC and LVS runs of small cells.

The machine's speed moved by more than the cuts did. One fixed deck, the divider bench's ratio-6 run at 660 MHz at
tt (about 3,400 time points), took 11.3 s of user time at 19:20, 14.1 to 18.8 s at 19:53 and 16.0 to 21.3 s at
21:32 on the same machine with no other simulation running at the last two times. The same benches took 20 to
30 % more CPU time in this run than in the CI run of 8b03dd3 four hours earlier (10,091 CPU s), although this
revision does less work:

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
lock      694     621     686     20 minutes a corner
agree     571     516     607     20 minutes a corner aimed at, 30 allowed
ratio     307     299     342     the bench's minutes in signoff/lentick.toml
model     295     296     322     20 minutes
ripple    303     233     353     the bench's minutes in signoff/lentick.toml
vco       236     265     329     the bench's minutes in signoff/lentick.toml
divider   216     205     263     the bench's minutes in signoff/lentick.toml
drift     223     203     218     the bench's minutes in signoff/lentick.toml
cml       144     131     126     the bench's minutes in signoff/lentick.toml
regnoise  84      80      85      10 minutes
pump      168                     20 samples at tt only, the sum of their ``cpu_s``
========= ======= ======= ======= ====================================================================

All figures are CPU seconds.

Faults
------

A fault reruns the bench of the row that must catch it at every corner: the search fault reruns the logic bench, the
pump-reference fault the model bench three times, and the ratio-bit fault the divider bench three times. Their
processor time is inside the total above and is not printed on its own; from the benches' own figures it is about
1,600 CPU s.
