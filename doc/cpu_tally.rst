CPU tally of CI
===============

The figures below come from one ``bash .ci/run`` of revision a27ef66 in a clean clone beside the project with an
empty HOME (2026-12-23, schematic with estimated wire loads). CI took 2170 s of wall time on 8 cores, while
``make crossings`` with four jobs and ``make tuning`` ran beside it for part of that time, and
9121 s of user time and 178 s of system time, 9298 CPU seconds in all, against the 10,000 allowed. That misses
the 9,000 aimed at by about 300 s, part of which may be the load of the runs beside it (not measured alone). ``signoff run`` spent 642 s of wall time on the three planted faults.

Every bench runs on ngspice's KLU solver, which took the lock bench at tt from 733 to 538 CPU s with equal figures
(runs ``build/try/lock-sparse`` and ``build/try/lock-klu`` of revision 282d29d). The pump bench runs each sample at
the trim's lowest code without a band search, and the drift bench takes 12-cycle ring runs.

Benches
-------

Each bench prints the processor time of its ngspice runs as ``cpu_s``. The preset and detector benches print none.

========= ======= ======= ======= ====================================================================
bench     tt      slow    fast    budget
========= ======= ======= ======= ====================================================================
lock      545     492     558     20 minutes a corner
agree     465     409     459     20 minutes a corner aimed at, 30 allowed
model     337     351     366     20 minutes
ripple    225     174     285     the bench's minutes in signoff/lentick.toml
vco       175     197     251     the bench's minutes in signoff/lentick.toml
ratio     236     221     254     the bench's minutes in signoff/lentick.toml
divider   169     158     185     the bench's minutes in signoff/lentick.toml
drift     166     160     167     the bench's minutes in signoff/lentick.toml
cml       93      85      105     the bench's minutes in signoff/lentick.toml
pump      152                     20 samples at tt only, 7 to 9 s each
========= ======= ======= ======= ====================================================================

All figures are CPU seconds.

Faults
------

A fault reruns the bench of the row that must catch it at every corner: the search fault reruns the logic bench, the
pump-reference fault the model bench three times, and the ratio-bit fault the divider bench three times. Their
processor time is inside the total above and is not printed on its own.
