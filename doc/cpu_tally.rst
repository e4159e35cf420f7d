CPU tally of CI
===============

The figures below come from one ``bash .ci/run`` of revision 89bca62 in a clean clone beside the project
(``/work/ci-check4``, 2026-12-23, schematic with estimated wire loads). CI took 2078 s of wall time on 8 cores
(34.6 minutes, against the 60 minutes allowed and the 30 aimed at), with 10640 s of user time. ``signoff run`` spent
1302 s on the rows and 712 s on the three planted faults, and the build and unit tests the rest.

Benches
-------

Each bench prints the processor time of its ngspice runs as ``cpu_s``. The preset and detector benches print none;
their runs at the crossings took 3 to 4 s and 78 to 83 s of CPU each (``doc/crossings.rst``).

========= ======= ======= ======= ====================================================================
bench     tt      slow    fast    budget and note
========= ======= ======= ======= ====================================================================
lock      10.7    9.4     10.8    20 minutes a corner
agree     9.3     8.1     9.2     20 minutes a corner aimed at, 30 allowed
drift     6.1     6.0     6.3     10 minutes
model     5.4     5.8     6.3     20 minutes
ripple    4.1     3.0     5.5     15 minutes
ratio     3.7     3.6     4.0     5 minutes
vco       3.0     3.3     4.3     10 minutes
divider   2.6     2.4     2.9     5 minutes
cml       1.7     1.5     1.7     25 minutes
pump      7.0                     20 samples at tt only, 21 s each at most; 5 minutes aimed at, missed
========= ======= ======= ======= ====================================================================

All figures are CPU minutes. The longest single bench is the lock bench at fast (645.9 s). The pump bench runs its
samples at the typical corner only, as ``signoff`` does for a row with samples and no corners of its own, and stays
over the 5 minutes aimed at because each sample runs the band search and trim on its own ring (see the note on the
pump bench's run time).

Faults
------

A fault reruns the bench of the row that must catch it at every corner.

=========================== ======================= =================================
patch                       row that catches it     CPU of its reruns
=========================== ======================= =================================
search-skips-vmid-count     ``logic_bench``         not printed (the logic bench's model runs)
pump-reference-ten-units    ``bandwidth_low``       1060 s over three model bench runs
divider-ratio-bits-swapped  ``divider_ratio``       533 s over three divider bench runs
=========================== ======================= =================================
