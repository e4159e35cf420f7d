Oscillator transfer
===================

The ring runs on ``vreg``, and ``vreg`` no longer follows ``vctrl`` one to one. The regulator places ``vreg``
halfway between ``vctrl`` and a fixed point ``vfix`` that is taken from the bias current, not from ``vdd``, and that
rises with temperature from 1.31 to 1.38 V at -40 C to 1.43 to 1.45 V at 125 C at the three corners:

.. math::

   v_{reg} = \frac{v_{ctrl} + v_{fix}}{2}

The control window of ``vctrl`` (0.70 to 1.30 V), the preset ladder and its taps, the pump and the filter are
unchanged. Over the span that the ladder can reach (0.665 V at 1.71 V to 1.365 V at 1.89 V) the ring's supply then
stays between 1.02 and 1.38 V on the vco bench at tt, slow and fast, and between 1.03 and 1.36 V at the two
crossings of slow and -40 C and of fast, 125 C and 1.71 V (runs ``build/try/e6-vco-*`` of revision e6b515a,
schematic).

Why the window moves
--------------------

An inverter ring in this kit runs close to threshold at the bottom of a 0.70 to 1.30 V supply. Its frequency
is nearly linear in the supply above an intercept ``V0`` of 0.52 to 0.69 V, so its gain against its own supply is
about 1 / (``vreg`` - ``V0``). A scratch run of the ring of the first landing (schematic, band 0 and band 7, ``vreg``
forced by a source) gave the gain against ``vreg`` below.

============== ========= ========= ========= =========
``vreg`` (V)   tt        slow      fast      ss, -40 C
============== ========= ========= ========= =========
0.75 to 0.85   5.0       no clock  5.8       no clock
0.95 to 1.05   2.7       2.4       2.9       3.9
1.15 to 1.25   1.8       1.6       1.8       2.3
1.35 to 1.45   1.3       1.2       1.3       1.5
============== ========= ========= ========= =========

The highest value of band 0 and band 7 is given. With ``vreg`` equal to ``vctrl`` the gain at the bottom of the
window is several times the 2.0 /V limit, and the ring stops at ss and -40 C. A supply offset alone cannot fix
this, because the ring would need ``vreg`` of 1.25 V or more at the lowest ``vctrl``, which leaves no headroom at
1.71 V.

Gain, ripple and range
----------------------

The gain over frequency against ``vctrl`` is half the ring's gain against ``vreg``. The vco bench (schematic with
the drawn cells extracted, revision 74e119c, runs ``build/tuning-*`` of ``make tuning``) measures at most 1.16 /V at
tt, 1.06 /V at slow and 1.30 /V at fast, and at least 0.62, 0.54 and 0.66 /V inside the window. At the slow-and-cold crossing, where ``vreg`` is lowest against the ring's threshold, the
highest gain is 1.84 /V (``make crossings`` at 74e119c). The trim needs at least about 0.6 /V, because Icp = 45 uA / K at every ratio
and the pump's largest code is 77.5 uA, so the top of band 0 asks for up to 83 uA and the trim saturates there.

Supply ripple follows the ring's gain against ``vreg``, not against ``vctrl``. Up to 3 /V at the bottom of the span
means that ``vreg`` may carry at most 0.67 mV of ripple for 0.2%. The ring measures 2.1 to 2.5 /V there, so the
regulator must reject 20 mV at 1 MHz by at least 30 dB there, and the ripple bench measures 33.7 to 34.9 dB. ``vfix``
reaches ``vreg`` at half weight and must itself carry less than 0.2 mV.

Each band spans about 1.6 times across the window, and the bands must cover 600 to 1200 MHz at every corner. The
fast corner runs the ring 1.6 times faster than the slow corner at the same ``vreg``, so the band bank moves the
ring by about 2.7 times from code 0 to code 7 (1401 and 528 MHz at tt at ``vctrl`` = 1.0 V, ``vreg`` 1.19 V, in the
same runs). The ring's stages were widened 2.25 times for the fitted wire loads and the bank's plates enlarged 1.95
times with them (``doc/notes/ring-range-wire-load.rst``).

Fixed point
-----------

``vfix`` blends two branches that each carry a 10 uA copy of the beta multiplier's current. The flat branch runs
through a res_high_po and two diode-connected devices, the lower an lvt device in weak inversion whose fall with
temperature cancels the current's rise. The rising branch runs through about 4 kohm and a narrow lvt PMOS diode in
strong inversion, whose voltage rises with temperature, and rises more at fast than at slow. A res_high_po divider
of about 300 and 100 kohm weights the rising branch 3 to 1 and draws well under 1 uA from either, and a res_high_po
and a MIM capacitor filter the result. ``vfix`` is never derived from ``vdd``, because a fixed point on ``vdd`` would
pass the ripple to ``vreg`` at half weight. In scratch AC runs it carries -42 to -47 dB of the supply at 1 MHz at the
three corners.

The table gives ``vfix`` from DC operating points of the bias cell and the regulator (``build/scratch``, revision
e5ac3e0, schematic). The rise is what the ring needs at slow and about half of what it needs at tt and fast, so the
ring's remaining drift at a fixed ``vctrl`` is 22.6 % at tt, 20.1 % at slow and 23.8 % at fast against the 8 % of the
row ``ring_drift`` (``doc/notes/temperature-drift.rst``).

================================ ========= ========= =========
corner                           -40 C     25 C      125 C
================================ ========= ========= =========
tt, 1.80 V                       1.331 V   1.374 V   1.430 V
slow, 1.71 V                     1.378 V   1.409 V   1.444 V
fast, 1.89 V                     1.309 V   1.367 V   1.447 V
fast, 1.71 V                     1.278 V   1.331 V   1.399 V
================================ ========= ========= =========

The span is anchored at the top of slow, at 125 C and 1.71 V, where ``vfix`` is 1.444 V and the rising branch
1.451 V. There the copy devices of the flat and the rising branch have 0.289 and 0.258 V across them against a saturation
voltage of 0.176 V, and the pass device 0.366 V at ``vctrl`` = 1.235 V (Vhi) and 0.334 V at 1.30 V (``make tuning`` at
74e119c, ``vreg`` 1.344 and 1.376 V). The pass device is 300 um wide for the ring's 2.9 mA there. The flat branch is
highest cold, and at slow and -40 C its copy has 0.244 V. Because ``vfix`` falls when cold, the floor of ``vreg`` at
the bottom of the window is lowest cold: the vco bench measures 1.012 V at fast (-40 C, ``vctrl`` = 0.70 V, ``make tuning`` at
74e119c) and 1.023 V at the slow-and-cold crossing (0.665 V, ``make crossings`` at 74e119c), below the 1.05 V that
the ring buffers were first designed for. The ring oscillates there, and its buffered clock swings below 10 % and
above 90 % of ``vreg`` in every measured cycle at every corner and every crossing, which the vco bench checks at
every point.

The regulator
-------------

The OTA has two identical NMOS input pairs that share one mirror load. One pair compares ``vctrl`` with ``vreg``,
the other ``vfix`` with ``vreg``. The loop settles where the two pairs are unbalanced by equal and opposite amounts,
so the halfway point holds without matched resistors and without a DC path from ``vctrl``. Each pair sees up to
0.44 V of imbalance, so each is degenerated by a res_high_po between split tails. The pairs fold into PMOS
cascodes, because the ``vfix`` device's drain would otherwise hold the pass gate above 1 V.

The regulator's noise reaches the ring unfiltered above the loop's bandwidth, so the OTA is sized for it. Each pair
runs at about 0.5 mA a side on 1.2 kohm (I R of 0.6 V at tt and 0.8 V at slow), and every tail sink has a res_high_po
in its source, so that a sink's noise is close to its resistor's. The output mirror is 2 um long for flicker, and the
fold sources, whose drains sit only 0.25 to 0.3 V below ``vdd``, now set the floor. The pair devices are 900 um wide
at 0.35 um, which keeps the ``vctrl`` side's sinks saturated at the bottom of the window
(``doc/notes/regulator-noise-phase-margin.rst``). Their gate capacitance, about 0.7 pF on ``vctrl`` at 10 MHz, is
taken out of the filter's drawn C2. The pass gate carries a 5 pF capacitor to ``vdd`` as the dominant pole and a 0.2
pF Miller capacitor. ``vfix`` sits behind 100 kohm and 16 pF, because the wide pair b couples supply ripple into it.
The agree bench's noise run gives the noise on ``vreg`` from 1 to 25 MHz at the lock point of a 1200 MHz ring that
its calibration finds, with the ring as its mean load and ``vctrl`` held through the filter's impedance (a bench of
its own, ``regnoise``, made the same run after a calibration of its own before the two were merged to save processor
time), and the model bench the regulator's pole; both are listed in the README from CI.

Gain points and probes
----------------------

The gain point is still Vlo for a band above about 930 MHz at Vmid (a 64-cycle count above 99) and Vhi for the
others. Because the ring's gain
against ``vctrl`` is lower, a gain point moves a band by about 20% instead of 50 to 100%, and the probes (every band
at Vmid and at its gain point) measure 350 to 1753 MHz over the three corners. The ``vco`` bench prints the lowest
and the highest probe at each corner beside the ``cml`` bench's edges. The ring buffers now swing 1.02 to 1.38 V into
the CML divider instead of 0.70 to 1.30 V, and the ``cml`` bench tries every frequency at the lowest and the highest
``vreg`` at which the ring reaches it over the ladder's span at the corner's supply.

Changes to the plan
-------------------

============================ ================================== ==========================================
item                         plan                               now
============================ ================================== ==========================================
regulator transfer           ``vreg`` = ``vctrl``               ``vreg`` = (``vctrl`` + ``vfix``) / 2
``vreg`` span                0.665 to 1.365 V                   1.02 to 1.38 V
gain against ``vctrl``       about 1.3 /V, at most 2.0 /V       0.54 to 1.30 /V
``vfix``                     about 1.44 V                       1.31 to 1.45 V, rising with temperature
band bank, code 0 to code 7  about 1.6 times                    2.7 times
regulator input              one pair                           two degenerated pairs at 0.5 mA a side, folded
============================ ================================== ==========================================
