Impulse sensitivity of the ring
===============================

The ring's impulse sensitivity function is measured on one transient of the oscillator deck (bias, regulator, ring,
six band banks and the extracted divider and converters as load, with the wire loads of the vco bench) at the lock
point, with ``vctrl`` held through 1 kohm. Short current pulses put a small charge into one ring node at phases spread
over the cycle, and the shift of the later edges is read against the edges before each pulse, so no run without kicks
is needed. The phase of a kick is its charge-weighted time after the latest rising crossing of ``b0`` at ``vreg``/2,
whichever node is kicked, and the shift is positive when the later edges come later. The function is used by the
jitter estimate of the model bench, which is an estimate and not a simulation of jitter.

Run
---

The quiet cycles are first run on their own. The kicks are then placed on the period that this run shows, and the
kicked run repeats the same cycles exactly before its first kick. A ring 0.06 % off the lock point, as at tt, would
otherwise move the kicks by 0.24 of a cycle over the run and leave them clustered.

============================  ==========================================================================
Item                          Value
============================  ==========================================================================
Integration                   trapezoidal, at most 1/(200 f_ring) a step
Quiet cycles                  48, with ``vreg`` within 1 mV over the last 16 (else the run fails)
Kicks                         20, at phases (k + 0.5)/20 of the quiet period, triangles 1/100 cycle wide
Kick                          current from ground into the node, 2 fC (under 1 % of its swing of 250 fC)
Cycles a kick                 20: 16 for the shift to settle, then 4 read
Edges read                    every node, rising and falling at ``vreg``/2 (12 series), 4 a side
Bias points                   ``b0`` to ``b5`` and ``vreg`` at 12 phases of the last quiet cycle
============================  ==========================================================================

Each series is fitted over its 4 edges before the kick and its 4 edges after the 16 that settle, with an intercept a
side, a common period and a term that alternates from cycle to cycle, because the divide-by-2 load makes even and odd
periods differ by about 8 fs. With windows of equal length a steady drift of the period drops out. The shift is the
mean over the 12 series, which also removes the slow exchange of phase between the ``b0`` and ``b1`` sides of the ring
after a kick into one of them. A kick fails the run when its shift read one edge earlier differs by more than 10 % of
the run's rms shift.

Settling
--------

The ring's own response settles within two cycles of a kick, but the regulator's does not. Scratch runs of the same
deck (10 kicks of 2 fC, 30 cycles apart, ``build/try/proto/wide-*``, schematic with the extracted divider, before
revision fd74336) show the regulator ringing at about 90 MHz after every kick and moving the phase of the whole ring
for some 20 cycles. With ``vreg`` held by an ideal source (``build/try/proto/ideal``, kicks of 3 fC) the mean over the
12 series came within 0.01 ps of its final value one cycle after each kick. Drawing the kick's charge from ``vreg``
instead of ground, in proportion to the state of the kicked node or of its driver, left the settled shifts within
0.03 ps of the ground-referenced ones (rms 0.48 ps) and settled no faster (``build/try/proto/wide-tt-m1`` and
``-m2``). A 3 fC kick into ``vreg`` itself moved the phase by -0.55 ps at the next edge and +0.10 ps seven cycles
later, and by about 0.01 ps once settled, because the regulator holds ``vreg`` at DC (``build/try/proto/vregkick``).
The settled function therefore does not depend on the return path of the charge, but its reading has to wait for the
regulator.

The table gives the error of the shift read after 12, 16 and 18 edges, as a share of the rms shift, against the mean
of the shifts read on the last three windows before the next kick. Those start after 24 to 26 edges at tt, 30 to 32 at
fast and only 17 to 19 at slow, because the scratch runs used the tt lock point at every corner and the ring ran at
972 MHz at slow and at 1475 MHz at fast. At fast 16 edges last only 10.8 ns.

======  ======================  ======================  ======================
Corner  After 12 edges          After 16 edges          After 18 edges
======  ======================  ======================  ======================
tt      3.1 % rms, 6.8 % max    3.8 % rms, 6.2 % max    1.6 % rms, 3.4 % max
slow    4.0 % rms, 9.1 % max    0.6 % rms, 1.1 % max    0.9 % rms, 0.9 % max
fast    3.5 % rms, 8.2 % max    9.0 % rms, 13.7 % max   3.5 % rms, 5.8 % max
======  ======================  ======================  ======================

The regulator's start rings the same way. On the same windows a run without kicks (``build/try/proto/quiet``,
``quiet-slow`` and ``quiet-fast``) showed an apparent shift under 50 fs, a tenth of the shifts' rms, after 48 cycles
at tt and slow and after the same 40 ns at fast. At slow on the tt lock point the 40 ns hold only 39 cycles, where the
apparent shift was about 70 fs.

Results at tt
-------------

From ``make isf-check`` at revision ee00a9d (tt, schematic with the extracted divider, run ``build/isf-check``) at the
lock point of the committed tt case (band 1, code 24, ``vctrl`` 1.0560 V). The ring ran at 1200.72 MHz with ``vreg``
at 1.2199 V, which moved 0.033 mV over the 16 cycles before the first kick.

======================================  ==========================================
Figure                                  Value
======================================  ==========================================
rms over the cycle                      246.3 s/C
mean over the cycle                     -43.74 s/C
largest and smallest                    293.1 s/C at 0.431, -407.0 s/C at 0.025
rms shift a kick                        0.499 ps
change when read one edge earlier       12.6 fs at most
spread of the 12 series about the mean  50.9 fs at most
======================================  ==========================================

Linearity and a second node
---------------------------

``make isf-check`` makes the default run on ``b0``, the same run with 4 fC a kick, and a run on ``b2`` whose kicks are
delayed by ``b2``'s place in the ring, the share of a cycle from ``b0``'s rising crossing to ``b2``'s (0.6662), so
that its kicks meet ``b2`` at the phases at which the default run meets ``b0``. It fails when a doubled charge does
not double the shift within 3 % at the phases of the largest shift either way, or when ``b2``'s function differs from
``b0``'s by more than 5 % of its rms.

==============================================  ==============  =========
Check                                           Result          Limit
==============================================  ==============  =========
doubled charge, ratio at phase 0.431            1.9742          2 ± 3 %
doubled charge, ratio at phase 0.025            1.9614          2 ± 3 %
doubled charge, rms ratio of the shift per C    0.9994          (printed)
``b2`` against ``b0``, rms ratio                0.9979          1 ± 5 %
``b2`` against ``b0``, rms difference           3.3 %           5 %
==============================================  ==============  =========

The ratios below 2 at the largest shifts show that 2 fC already bends the response by about 2 % there, while the rms
ratio over the cycle stays within 0.1 %. ``b2`` follows ``b0`` in the ring and drives a buffer with the same dummy
load, so its function repeats ``b0``'s within the settling error.

Price
-----

The default run at each corner, from ``signoff sim signoff/lentick.toml model --corner CORNER -D model_run=isf-check``
at revision ee00a9d (schematic with the extracted divider, runs ``build/isf-check``, ``build/isf-check-slow`` and
``build/isf-check-fast``). Away from tt the check makes only this run. It uses the tt case's lock point, which is
close enough for a price, but runs the ring at 972 MHz at slow and 1475 MHz at fast. The run follows the ring's own
period, so at slow it lasts longer and at fast it has fewer steps a cycle than at a lock point of its own. The
processor time was taken while another simulation shared the machine.

======  ==========  ==========  ==========  ==============
Corner  Ring        Steps       Simulated   Processor time
======  ==========  ==========  ==========  ==============
tt      1200.7 MHz  200/cycle   415.2 ns    130.5 s
slow    972.3 MHz   247/cycle   494.0 ns    171.5 s
fast    1474.9 MHz  163/cycle   352.9 ns    113.3 s
======  ==========  ==========  ==========  ==============

The step is set by the lock point's ring, so every run takes 240 steps a nanosecond. Scaled to the 415 ns that a ring
at 1200 MHz needs, the slow and fast runs would take about 144 s and 133 s (an estimate, not run).

Both figures hold the 40 ns quiet run and the kicked run's 48 quiet cycles and 400 kicked cycles. At tt the quiet
cycles cost 80 ns and about 25 s of processor time, and each kick 16.7 ns and about 5 s. The 100 ns and 60 s planned
for the run would leave room for about one settled kick, so the run is four times longer than planned and takes twice
the processor time.

Outside CI
----------

The check costs three runs, about 400 s of processor time at tt, and it tests the method rather than the design, so it
runs only on demand (``make isf-check``). The default run is meant for the model bench at each corner, on that
corner's own lock point. That wiring is not part of this change.