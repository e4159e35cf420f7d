CPU tally of CI
===============

The figures below come from one ``bash .ci/run`` of revision 7f42313 in a clean clone beside the project with an
empty HOME (2026-12-24), with nothing else running on the machine. CI took 2053 s of wall time on 8 cores, and
11,052 s of user time and 134 s of system time, 11,186 CPU seconds in all. That misses the 10,000 allowed.
``signoff run`` spent 630 s of wall time on the three planted faults of the loop's configuration and 2 s on the
layout fault.

The CI run of 6ac43d4 on the same machine two hours earlier, before the cuts below, took 2607 s and 13,442 CPU
seconds. One simulation of the locking-range sweep ran beside it, so its figures are a few per cent high: the model
bench, which no cut touched, took 397, 419 and 438 CPU s at tt, slow and fast in that run against 318, 321 and 332 s
in the run of 7f42313. One fixed deck, the divider bench's ratio-6 run at 660 MHz at tt, took 14.2 s of user time
alone on this machine and 14.3 to 16.3 s with seven copies beside it, against 11.3 s on the machine of the CI run of
4adb76b (12,049 CPU s).

The machine's speed moves through the day. Two hours after the run of 7f42313 the same fixed deck took 18.9 s, and
the CI run of 0c68515, whose benches were those of 7f42313, took 1.25 to 1.8 times the processor time of that run on
every bench (one vco bench of a design study ran beside it), so the divider and ratio benches ran past their
time-outs of 5 and 8 minutes. The loop's configuration
therefore sets ``patience = 2``, which doubles every time-out. The time-outs stop a hung run, and no figure is judged
by them. The CI run of d8212c0 with it passed, with every figure equal to that of 7f42313, in 3456 s of wall
time and 15,752 CPU seconds (15,560 user and 192 system), while up to three simulations of a design study ran beside
it at the same slow hour. That figure measures the hour more than the benches.

Benches
-------

Each bench prints the processor time of its ngspice runs as ``cpu_s``. The preset and detector benches print none.

=========================== ======= ======= ======= ===================================================
bench                       tt      slow    fast    budget
=========================== ======= ======= ======= ===================================================
lock                        575     538     591     20 minutes a corner
agree                       475     422     479     20 minutes a corner aimed at, 30 allowed
ratio                       274     265     304     the bench's minutes in signoff/lentick.toml
model                       318     321     332     20 minutes
ripple                      223     186     283     the bench's minutes in signoff/lentick.toml
vco                         266     284     370     the bench's minutes in signoff/lentick.toml
divider                     200     186     220     the bench's minutes in signoff/lentick.toml
drift                       217     208     231     the bench's minutes in signoff/lentick.toml
cml (loop configuration)    168     150     162     25 minutes
cml (divider configuration) 173     168     173     25 minutes
regnoise                    88      81      96      10 minutes
pump                        167                     20 samples at tt only, the sum of their ``cpu_s``
=========================== ======= ======= ======= ===================================================

All figures are CPU seconds. The benches add up to 9,195 s. The faults' benches add up to 1,605 s: the
pump-reference fault reruns the model bench at every corner (928 s) and the ratio-bit fault the divider bench (676
s). The rest, about 400 s, is the build, the layout, DRC, LVS and extraction, the detector, preset and logic
benches, and the logic fault.

Where the time goes
-------------------

The whole transistor loop (about 900 MOSFETs, 350 of them in the TSPC divider) costs about 1.5 CPU s for each
nanosecond at 50 steps a ring cycle, so the lock and agree benches' transistor runs are the largest single item
(about 2,100 s of the two benches' 3,080 s). Every bench that needs the ring's lock point calibrates first as the
logic does, with 18 short ring runs: the lock, agree and regnoise benches spend 70 to 80 s a corner on it, about
650 s in all. The model bench runs six times, three of them for the model-row fault, and its 40 table runs, its
detector search (70 s) and its two divider-chain runs (45 s) make up most of each run. The cml bench runs in both
configurations with the same ring runs.

Cuts
----

These cuts were made at this revision, each shown at one corner or three before CI:

- The ripple bench's quiet run holds 0.3 us past its settling instead of 3.1 ripple periods, and the rippled run is
  compared with the quiet run's mean frequency. The quiet ring held within 0.001 % of its frequency from 0.1 to
  3.4 us at tt (CI run of 6ac43d4), and ``shift_pct`` at tt moved from 0.1083 to 0.1086 %. The bench took 692
  instead of 1,224 CPU s over the three corners.
- The whole loop's operating point is solved by a run of two time steps on the sparse solver, and every run of the
  lock and agree benches starts from it on KLU. The latency run had spent all of its 72 ns on the sparse solver
  (``doc/notes/lock-operating-point-klu.rst``).
- The operating point's ``.ic`` lines set the TSPC divider's loaded ratio and both of its ratio samples to the word.
  The first full count then ends one feedback cycle after the first edge (31.3 instead of 56.3 ns at tt), so the
  pre-run, the hold run and the step run are each 25 ns shorter, and the latency run stops at 2.4 reference
  periods instead of 3.6. Every lock and agree figure stayed within 0.6 ps and 0.11 points at all three corners.

Together the lock and agree benches took 3,080 instead of 4,059 CPU s over the three corners.

Cuts tried and not kept:

- Device bypass (``.options bypass=1``) in the whole-loop runs took a quarter off the agree bench's step run, but
  moved its feedback edges by up to 135 ps against the same run without it (tt, copies of the step run of the CI run
  of 6ac43d4), against a 500 ps step.
- Judging the detector deck's first reference cycle with the PFD held in reset through the operating point would
  have halved each trial, but the thresholds at tt fell from 277.3 and 277.4 to 214.9 and 222.7 ps (run
  build/try/det-tt), so the first cycle does not show the detector's steady state.
- A coarser step in the divider bench (a 25th of the clock period) cut its ratio-6 run only from 14.2 to 13.3 s,
  because the step at the edges is set by the truncation error and not by the limit.
- ``signoff run -j 4`` would cut only the few per cent that parallel runs add on this machine, and would stretch the
  wall time.

Earlier cuts: the detector search of seven halvings, the agree bench's rest frequency from its latency run, a
settle run of 170 reference cycles, the calibration's start steps and the oscillator fit runs bounded to 15 % about
the frequency expected there, the settle deck on the sparse solver (``doc/notes/settle-klu-iterations.rst``), and
16-cycle ring runs for the model bench's tuning table.

Every bench runs on ngspice's KLU solver except the regnoise deck, the lock bench's settle run and the whole loop's
operating point, which select the sparse solver.
