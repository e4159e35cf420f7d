CPU tally of CI
===============

The latest run is one ``bash .ci/run`` of revision 15eee37 (the cml deck's divide check in one function, with the
same figures) in a clean clone beside the project with an empty HOME, alone on the machine (2026-12-25, 12:28 to
13:09 UTC). CI passed with SIGNOFF PASS for ``signoff/cml_div2.toml``, SIGNOFF OPEN for ``signoff/lentick.toml`` and
every fault caught, in 2,437 s of wall time, with 10,926 s of user time and 225 s of system time, 11,151 CPU seconds
in all, over the 10,000 aimed at. The fixed deck took 11.35 s of user time right after it, against 10.6 s after the
run of ac5d624, so the same work at that hour would be about 10,400 CPU s against that run's 9,383 s. The lock bench
took 621 CPU s at tt against 439 s then; where that increase comes from was not examined.

The per-bench figures below come from the earlier run of revision cce39a2 (the drawn ring buffer, the divider with
matched outputs and the records on one revision) in a clean clone beside the project with an empty HOME
(2026-12-25, 10:58 to 12:06 UTC). CI passed with SIGNOFF PASS for ``signoff/cml_div2.toml``, SIGNOFF OPEN for
``signoff/lentick.toml`` and every fault caught, in 4,049 s of wall time on 8 cores, with 14,808 s of user time and
283 s of system time, 15,092 CPU seconds in all, over the 10,000 aimed at.

This run does not measure the design's cost cleanly. Until about 11:55 it shared the machine with two pieces of
other work, the OpenROAD flow's trial runs and three whole-loop runs of ``make lock-full`` (about 3,700 CPU s), and
every bench that did not change took 1.4 to 2.0 times its processor time in the run of ac5d624 (the ratio bench 350
against 201 s at tt, the divider bench 304 against 152 s). The fixed deck, the divider bench's ratio-6 run at 660
MHz at tt, took 20.9 and then 14.6 s of user time alone right after this run, against 10.6 s after the run of
ac5d624 (9,383 CPU s, 06:55 to 07:30 UTC), so the machine was also slower at this hour. The same work at the hour
of ac5d624 would have taken roughly 9,600 to 10,500 CPU s, and the earlier CI run of 9f2bdab, which failed at fast
on the pump sweep's rounding (``benches/model_pump.sp``), is not counted. The earlier runs were of revision f3ae976
(10,309 CPU s), 5c2dd0d (11,664 CPU s) and ed45f2c (12,531 CPU s).

Benches
-------

Each bench prints the processor time of its ngspice runs as ``cpu_s``. The preset bench prints none.

=========================== ======= ======= ======= ===================================================
bench                       tt      slow    fast    budget
=========================== ======= ======= ======= ===================================================
lock                        779     683     849     20 minutes a corner
agree                       600     544     690     20 minutes a corner aimed at, 30 allowed
ratio                       350     305     356     the bench's minutes in signoff/lentick.toml
model                       686     668     733     20 minutes
ripple                      216     182     245     the bench's minutes in signoff/lentick.toml
vco                         355     399     524     the bench's minutes in signoff/lentick.toml
divider                     304     264     274     the bench's minutes in signoff/lentick.toml
drift                       333     308     362     the bench's minutes in signoff/lentick.toml
cml (loop configuration)    233     216     221     25 minutes
cml (divider configuration) 91      87      96      25 minutes
pump                        355                     20 samples at tt only, the sum of their ``cpu_s``
=========================== ======= ======= ======= ===================================================

All figures are CPU seconds. The benches add up to 12,308 s. The faults' benches add up to 2,520 s: the
pump-reference fault reruns the model bench at every corner (1,891 s) and the ratio-bit fault the divider bench
(629 s). The rest, about 264 s, is the build, the layout, DRC, LVS and extraction, the preset and logic benches, and
the logic fault.

New runs of the drawn buffer
----------------------------

The cml bench of both configurations adds four runs a corner, at 1320 and 1200 MHz on the lowest and highest
buffer supply, for the buffer's and the tile clock's duty cycles. Scratch runs of the loop configuration's bench at
tt before and after gave 147 and 157 CPU s, about 10 s a corner for the four, and the divider configuration's bench
is the same deck. The vco bench saves one more vector, the bias block's reference current, at no measurable cost.
No fault reruns these benches.

New runs of the jitter work
---------------------------

The jitter and the spur added these runs to the model bench, in CPU seconds of the CI run of ac5d624. The pump-reference fault
reruns every one of them at each corner; its column is the sum over its three corners.

=========================================================== ======= ======= ======= ===========
run                                                         tt      slow    fast    fault
=========================================================== ======= ======= ======= ===========
pfd and pump at the lock code (``pfd_lock``, ``pump_lock``) 7.7     6.7     6.9     20.5
spur runs, three reference cycles each, three offsets       20.8    21.4    25.0    63.9
impulse sensitivity run, 20 x 20 x 200 steps, 415 ns        119.9   122.1   118.6   347.6
noise runs (ring at 12 bias points, regulator, pump)        2.4     2.5     2.9     8.0
all                                                         150.8   152.7   153.4   440.0
=========================================================== ======= ======= ======= ===========

Together they cost 897 CPU s of that run, of which the impulse sensitivity run is 708 s. That run was aimed at
under 100 ns and 60 CPU s a corner and takes 415 ns and about 120 s, because the regulator rings for some 20 ring
cycles after every kick and each kick's shift can only be read after it (``doc/notes/isf-linearity.rst``). The
regulator's noise run in the agree bench now sweeps from 1 kHz instead of 100 kHz, at no measurable cost, and its
figure is unchanged (52.10 uV at tt). ``make isf-check`` (three ISF runs at tt, about 400 CPU s) and ``make
noise-check`` run outside CI.

Where the time goes
-------------------

The figures in this section and the next are from the run of 5c2dd0d, before the jitter work. The whole transistor loop (about 900 MOSFETs,
350 of them in the TSPC divider) costs 0.8 to 1.2 CPU s for each nanosecond at 50 steps a ring cycle, depending on
the hour (the agree bench's step run of 296 ns took 348 s at tt in that run and 260 s for the same span in the run
of 7f42313), so the lock and agree benches' transistor runs are the largest single item, about 2,300 s of the two
benches' 3,670 s. Both benches calibrate first as the logic does, with 18 short ring runs, 70 to 80 s a corner. The
model bench runs six times, three of them for the model-row fault, and its 40 table runs, its detector search (70 s)
and its two divider-chain runs (45 s) make up most of each run. The divider and ratio benches and the divider fault,
all built around the TSPC divider, take 2,580 s together.

Cuts
----

These cuts were made at this revision, each shown at one corner or three before CI, with the figures of the CI run
of 7f42313 for comparison:

- The ripple bench's rippled run holds 1.25 ripple periods past its settling instead of 3.1. The rippled waveforms
  of the run of 7f42313 give the same peak shift to 0.0001 % whether they are cut after 1.0, 1.25, 1.5, 2.0 or 3.1
  periods (0.1086, 0.1142 and 0.1135 % at tt, slow and fast), so the peak comes in the first period. The bench took
  409 CPU s in this run against 692 s.
- The regulator's noise run moved into the agree bench, which finds the same 1200 MHz lock point by the same
  calibration and already fits the ring's load and measures the filter there. The regnoise bench and its calibration
  (266 CPU s over the three corners) went, and ``regulator_noise`` reads ``agree.noise_vreg_uv`` (52.05 uV at tt,
  as before; run ``build/try/cut-agree-tt``).
- The detector rows read ``model.detector_min_ps`` and ``model.detector_max_ps``, which the model bench measures by
  running the same deck, ``benches/detector.sp``, for the model's threshold. The detector bench and its second
  search at every corner (216 CPU s) went. ``make crossings`` keeps the deck as a bench of its own at its corners.
- The cml bench of ``signoff/cml_div2.toml`` reads the ring's reach of bands 0 and 7 from
  ``tests/cases/cml_table``, which ``make cml-table`` writes from the loop configuration's vco bench, instead of
  running the ring. Its figures were the same at the three corners (runs ``build/try/cut-cmltab-*``) and it took
  226 CPU s against 514 s.

The cuts of revision 7f42313, against the CI run of 6ac43d4 (13,442 CPU s):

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
- Bounding the lock bench's two trim runs to 15 % about the expected frequency, as the fit runs are, saved 13 CPU s
  a corner, but the coarser step moved ``trim_error_pct`` at tt from 3.09 to 2.82 % (run ``build/try/cut-lock-tt``).
- Presetting the ratio register in the model bench's divider-chain runs, as the loop's runs do, would have cut them
  from 90 to 65 ns, but the chain's latency at tt moved by 13.6 ps at N = 6 and 22.5 ps at N = 12, because the
  earlier full count comes while the CML divider is still settling, and the N = 12 run at slow needed its longer
  repeat (runs ``build/try/cut-model-*``).
- Looser ``abstol`` and ``vntol`` (1e-10 A and 10 uV) left the divider bench's fixed deck as slow as before, and
  ``trtol`` of 15 or 30 took only about a tenth off it.
- Solving the whole loop's operating point without gmin stepping and with source stepping took 443 instead of 38
  CPU s at tt.
- Running several ring points in one ngspice session with ``alterparam`` and ``reset`` saves only about 0.3 of the
  0.7 s that each run spends reading the deck and solving its operating point, because ``reset`` builds the circuit
  again.
- Shorter vco bench runs (24 instead of 32 cycles) would save about a fifth of that bench, but its figures would move
  by up to 0.07 % at fast against the run of 7f42313's waveforms cut at the same point, because the regulator still
  rings for 20 to 30 ns after the start. Not made.

Earlier cuts: the detector search of seven halvings, the agree bench's rest frequency from its latency run, a
settle run of 170 reference cycles, the calibration's start steps and the oscillator fit runs bounded to 15 % about
the frequency expected there, the settle deck on the sparse solver (``doc/notes/settle-klu-iterations.rst``), and
16-cycle ring runs for the model bench's tuning table.

Every bench runs on ngspice's KLU solver except the agree bench's noise run, the lock bench's settle run and the
whole loop's operating point, which select the sparse solver.

What is left
------------

The rest of the time is in runs whose length the rows or the plan fix: ten transistor reference cycles of the hold
run, twelve cycles after the step in the agree run, the model bench's 40 table points and its detector search at
every corner and again under the model-row fault, 26 ratio steps, nine divider cases from power-up at every corner
and again under the ratio-bit fault, and the ring's settling of 20 to 30 ns in every ring run. At the speed of the
hour of the run of 7f42313 the work of 5c2dd0d would have come to about 9,400 CPU s, but at its hour it came to
11,664. The run of f3ae976 came to 10,309 at a quick hour, with heavier circuits, so the margin that 10,000 needs is
still not there. The largest remaining lever is the TSPC divider's
ratio register (twelve static flip-flops, about 190 of its 350 devices), which every whole-loop, divider and ratio
run evaluates at every time step.
