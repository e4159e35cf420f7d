CPU tally of CI
===============

The figures below come from one ``bash .ci/run`` of revision 8b03dd3 in a clean clone beside the project with an
empty HOME (2026-12-23, schematic with estimated wire loads), with nothing else running. CI took 1749 s of wall time
on 8 cores, and 9899 s of user time and 193 s of system time, 10,091 CPU seconds in all. That misses the 10,000
allowed and the 9,500 that the regulator-noise work asked for. ``signoff run`` spent 576 s of wall time on the three
planted faults.

Every bench runs on ngspice's KLU solver except the regnoise deck and the lock bench's settle run, which select the
sparse solver (``doc/notes/settle-klu-iterations.rst``). The calibration's start steps and the oscillator fit runs
are bounded to 15 % about the frequency expected there, and the model bench takes 16-cycle ring runs for its tuning
table (286 instead of 340 CPU s at tt). The benches ran 5 to 15 % slower in this run than in the CI run of bc3d321
an hour earlier on the same machine (lock 598 against 539 CPU s at tt), which was not traced.

Benches
-------

Each bench prints the processor time of its ngspice runs as ``cpu_s``. The preset and detector benches print none.

========= ======= ======= ======= ====================================================================
bench     tt      slow    fast    budget
========= ======= ======= ======= ====================================================================
lock      598     577     672     20 minutes a corner
agree     513     457     524     20 minutes a corner aimed at, 30 allowed
ratio     280     279     304     the bench's minutes in signoff/lentick.toml
model     257     262     289     20 minutes
ripple    229     184     277     the bench's minutes in signoff/lentick.toml
vco       179     195     253     the bench's minutes in signoff/lentick.toml
divider   211     193     224     the bench's minutes in signoff/lentick.toml
drift     192     183     198     the bench's minutes in signoff/lentick.toml
cml       103     91      99      the bench's minutes in signoff/lentick.toml
regnoise  76      63      71      10 minutes
pump                              20 samples at tt only; its cpu_s was not read from this run
========= ======= ======= ======= ====================================================================

All figures are CPU seconds.

Faults
------

A fault reruns the bench of the row that must catch it at every corner: the search fault reruns the logic bench, the
pump-reference fault the model bench three times, and the ratio-bit fault the divider bench three times. Their
processor time is inside the total above and is not printed on its own.
