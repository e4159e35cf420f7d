Run time of the pump bench
==========================

Every mismatch sample runs the band search and gain trim for N = 12 on its own ring before the pump runs, because
the trim moves with mismatch (16 of 20 samples at tt take band 0 and code 20, four take band 1 and code 25). With
the vco bench's ring runs of 32 cycles the 20 samples took 742 CPU seconds at tt (run ``build/pump/full``, schematic),
of which 585 s went to the trim's five ring runs a sample, against 5 minutes aimed for.

The trim's probes now hold 14 cycles after the regulator settles instead of 32. A count step of the trim is 0.8 % of
the ring at N = 12, far coarser than a 14-cycle frequency. On samples 1 and 2 the probe frequencies moved by 0.1 MHz
at most and the codes stayed at 20, and a sample now takes 22.3 CPU seconds, 15.2 of them in the trim (schematic, run
``build/me/pump-short``), so the 20 samples take about 7.4 minutes. The remaining cost is five ring runs of about
23 ns of simulated time each, most of it the regulator's 10 ns start, and the three pump runs, so the bench stays
over the 5 minutes aimed for. The figure of the full row from CI is in the CPU tally.
