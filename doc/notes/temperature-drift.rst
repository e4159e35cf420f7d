Temperature drift: the ring moves by about one band between -40 and 125 C
=========================================================================

Failure
-------

The drift bench sweeps every band at the corner's process and supply at -40 C and at 125 C, takes the bands and
ratios that the logic's guard accepts on the counts at one temperature, and locks them on the curves of the other.
With the fixed point of the first landing, 14 of 36 such cases at tt locked outside the 0.70 to 1.30 V control
window, the worst 301 mV outside (band 3 at N = 10 needs 1.535 V hot after calibration at 1.158 V cold), so
``drift.margin_min_mv`` was -300.9 mV (run ``build/try/drift0-tt`` of revision 91a86ce, schematic). The figure is
printed on a stretch row and gates nothing, because whether the loop must stay inside the window over temperature or
the logic may recalibrate with the clock gated is not settled.

Cause
-----

At a fixed ``vctrl`` the ring ran up to 34.5 % slower at 125 C than at -40 C. The same runs give the drift below
(``drift.ring_drift_pct`` and the bands at its ends, runs ``build/try/drift0-tt``, ``-slow`` and ``-fast`` of
revision 91a86ce with the full-length ring runs of that revision, schematic).

====== ================ ======================== ========================
corner ring drift       band 0, Vlo to Vhi       band 7, Vlo to Vhi
====== ================ ======================== ========================
tt     33.7 %           21.5 to 33.7 %           7.5 to 22.5 %
slow   30.4 %           16.7 to 30.4 %           2.3 to 17.8 %
fast   34.5 %           22.0 to 34.5 %           8.9 to 24.8 %
====== ================ ======================== ========================

The drift grows with ``vreg``, because the lvt NMOS runs above its zero-temperature-coefficient gate voltage (0.80
to 0.85 V) and loses mobility when hot, while the lvt PMOS below about 1.2 V gains from its falling threshold. It is
largest in band 0, the least loaded band, whose sharper edges keep the devices nearer full gate drive. The figures at
Vmid (14 to 22 %) are about one band step and 0.2 to 0.4 V of ``vctrl``. The window has 0.05 V between the guard
and its edges, so no choice of guard inside the window can hold a band through the whole temperature range, which
is what the design review's R2 asked of the guard.

Fix
---

``vfix`` now rises with temperature, so that ``vreg`` rises where the ring slows (``doc/oscillator_transfer.rst``).
It blends a flat branch and a branch that rises with temperature through a PMOS diode in strong inversion, whose
rise is larger at fast than at slow, as the ring needs. The drift bench on revision e0811af gives the figures below
(runs ``build/try/e0-drift-tt``, ``-slow`` and ``-fast``, schematic).

====== ========== ============================== ======== ======== ================
corner ring drift largest change                 outside  cases    margin
====== ========== ============================== ======== ======== ================
tt     22.6 %     band 0 at 1.30 V, hot slower   4        37       -117.5 mV
slow   20.1 %     band 0 at 1.235 V, hot slower  2        27       -112.8 mV
fast   23.8 %     band 0 at 1.365 V, hot slower  5        39       -175.9 mV
====== ========== ============================== ======== ======== ================

Each band's own largest change is 11.7 to 22.6 % at tt, 12.2 to 20.1 % at slow and 13.7 to 23.8 % at fast. Band 0
stays slower hot at the top of the window by 17 to 19 %, and band 7 is 9 to 19 % faster hot at the bottom. A drift
of at most 8 % (row ``ring_drift``) is not met. The row stays on the pending list with 20.1 to 23.8 % as its best
figures.

A scratch sweep of every band at 25 C at tt, outside the bench, reran the bench's cold decks with the 25 C header
(``build/scratch/room-tt``, from the decks of ``build/try/e0-drift-tt``). At 37 of the 40 points the frequency at
25 C lies between those at -40 and 125 C. At the three others, band 0 at 0.70 V and bands 2 and 3 at 0.85 V, the
ring changes by at most 2.3 % between the ends, and the frequency at 25 C lies at most 0.26 % outside the range of
the two ends. The drift is monotonic in temperature wherever it is large, so the two ends give the largest change.

Why a fixed point cannot reach 8 %
----------------------------------

A change of ``vfix`` moves ``vreg`` by the same amount at every ``vctrl``, but the ring needs about 0.03 to 0.12 V
more ``vreg`` hot than cold at the bottom of the window and 0.16 to 0.25 V at the top at tt. The need also differs by
process, from about 0 V at the bottom at slow to 0.08 to 0.17 V at fast. A scratch model built from ring runs with ``vreg``
held by a source (bands 0, 1, 4 and 7, each corner's process, -40 and 125 C, ``build/scratch/sweep_*.json``) gives
the best cases below for a transfer that is affine in ``vctrl``, with ``vfix`` at most 1.46 V hot at slow. The
model reproduces the drift bench within 1 percentage point on the four designs that were run on both.

=============================================================== =====================
transfer                                                        best drift
=============================================================== =====================
``vreg`` = (``vctrl`` + ``vfix``) / 2, ``vfix`` set at each       18.6 / 20.3 / 16.8 %
corner
weight of ``vctrl`` rising from 0.40 to 0.58 and ``vfix`` from    16.3 % at worst
1.22 to 1.46 V, the same at every corner
weight and ``vfix`` set at each corner, the weight rising about  6.7 / 7.4 / 5.8 %
1.6 times from -40 to 125 C
=============================================================== =====================

The figures are for tt, slow and fast. Only the last row reaches 8 %. It needs the regulator's gain from ``vctrl``
to rise by about 60 % from -40 to 125 C, within a few percent, about a point of ``vreg`` that the ring holds at every
temperature (0.97 V at tt, 1.055 V at slow, 0.90 V at fast), which follows the PMOS threshold and must be matched
within about 20 mV. Even then band 0 and band 7 differ by 13 to 15 % at the same ``vreg``. A scratch run with band 7's
capacitance tied directly to ground drifts like band 7, so the difference comes from the load and its slower edges,
not from the band switches. No element of the regulator gives such a gain coefficient: the pairs' transconductance is
set by the beta multiplier, whose gm does not move with temperature, and the kit's res_high_po (the only resistor
allowed in the IP) moves by 8.5 % over the range. Changes to the ring's stages were tried as well and are recorded in
``ring-drift-stage-current.rst``.

Attempts
--------

Every attempt below was run on the drift bench at tt, slow and fast on the schematic, and ``vfix`` is given at -40
and 125 C at slow. The first two used working-tree versions of the regulator on revision 91a86ce with the drift
bench of cb0cb99, which were not committed. The regulator of the third is the one in revision e5ac3e0, and the final
drift bench of e0811af repeats its figures within 0.05 %.

============================================= ================ ============================ ==============================
attempt                                       ``vfix`` at slow ring drift, tt / slow / fast runs in ``build/try``
============================================= ================ ============================ ==============================
none (first landing)                          1.47 to 1.42 V   33.7 / 30.4 / 34.5 %         ``drift0-*``
1: a longer resistor, no weak-inversion diode 1.20 to 1.46 V   43.7 / 76.9 / 27.2 %         ``drift-a1-*``
2: a narrow lvt PMOS diode and 4 kohm         1.33 to 1.45 V   23.4 / 30.7 / 18.8 %         ``drift-a2-*``
3: branch 2 blended 3 to 1 with a flat branch 1.38 to 1.44 V   22.6 / 20.1 / 23.8 %         ``drift-a3-*``, ``e0-drift-*``
============================================= ================ ============================ ==============================

The failures of attempts 1 and 2 are in ``ring-drift-uniform-rise.rst`` and ``ring-drift-vfix.rst``. Attempt 3 is
the design. The model case that calibrates on the curves of one extreme and runs on those of the other is not built
yet, and ``temperature_drift`` stays on the pending list with the margins above.
