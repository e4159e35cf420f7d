Gain trim and band guard: a log-scale chord on a ring that is linear in vctrl
=============================================================================

Failure
-------

The model bench (block measurements from the schematic, then the loop model around the Verilated logic; runs
``build/modelbench/tt``, ``slow`` and ``fast``) misses the bandwidth window at tt and slow (1.93 to 3.84 MHz and
2.19 to 3.84 MHz against 2.25 to 3.75 MHz) and the phase margin at slow (54.0 deg). At fast it stops on the
step from N = 7 to 6, which ends in ``cal_fail`` although band 7 reaches a 600 MHz ring at about 0.83 V
(``band 7`` rows of the fast parameter file: 549 MHz at 0.735 V, 636 MHz at 0.8925 V).

Cause
-----

The logic follows the plan's rule and interpolates on a logarithmic frequency scale, both for the trim, K(f) =
f ln(Ca/Cb) / (Va - Vb), and for the guarded window's predicted ``vctrl``. That rule fits a ring whose frequency is
exponential in ``vctrl``. Since the oscillator transfer places ``vreg`` halfway between ``vctrl`` and ``vfix``, the
ring is nearly linear in ``vctrl`` over the window (the vco bench's ``trim_chord_error_pct`` is 29.5 to 44.9 %, and
the lock bench's trim error is +31.2 % at slow). At fast the log-scale extrapolation from the Vmid and Vhi counts of
band 7 puts 600 MHz about 0.275 V x vdd / 1.8 below Vmid, outside the 0.25 V guard, where the ring itself reaches
it 0.22 V below Vmid, so no band in the table is taken to hold N = 6.

Fix
---

The trim and the guard now take the straight line through the two counts: code = round(59.4 N / abs(Cmid -
Cgain)) and a guard of 2 abs(32 N - 3 Cmid) <= 5 abs(Cgain - Cmid), as written in the trim transfer. The gain point
split moved from a Vmid count of 96 to 99 (P6 of the design review). With the schematic's block parameters of the
earlier model bench runs, the loop model then gave 2.61 to 3.17 MHz of bandwidth and at least 59.1 deg of phase
margin at every corner, and the fast run reached every ratio without ``cal_fail``. The figures after the filter
change of the step-settling note are in the README.
