Oscillator transfer
===================

The ring runs on ``vreg``, and ``vreg`` no longer follows ``vctrl`` one to one. The regulator places ``vreg``
halfway between ``vctrl`` and a fixed point ``vfix`` of about 1.40 V that is taken from the bias current, not from
``vdd``:

.. math::

   v_{reg} = \frac{v_{ctrl} + v_{fix}}{2}

The control window of ``vctrl`` (0.70 to 1.30 V), the preset ladder and its taps, the pump and the filter are
unchanged. Over the span that the ladder can reach (0.665 V at 1.71 V to 1.365 V at 1.89 V) the ring's supply then
stays between about 1.03 and 1.38 V.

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

The gain over frequency against ``vctrl`` is half the ring's gain against ``vreg``. At the bottom of the span
(``vreg`` near 1.03 V) the ring's gain is at most about 3 /V, so the gain against ``vctrl`` is about 1.5 /V. At the
top (``vreg`` near 1.38 V) it falls to about 0.65 /V. The trim needs at least about 0.6 /V, because
Icp = 45 uA / K at every ratio and the pump's largest code is 77.5 uA.

Supply ripple follows the ring's gain against ``vreg``, not against ``vctrl``. Up to 3 /V at the bottom of the span
means that ``vreg`` may carry at most 0.67 mV of ripple for 0.2%, so the regulator must reject 20 mV at 1 MHz by
at least 30 dB there and is designed for 36 dB. ``vfix`` reaches ``vreg`` at half weight and must itself carry
less than 0.2 mV.

Each band spans about 1.6 times across the window, and the bands must cover 600 to 1200 MHz at every corner. The
fast corner runs the ring 1.6 times faster than the slow corner at the same ``vreg``, so the band bank moves the
ring by about 2.6 times from code 0 to code 7.

Fixed point
-----------

``vfix`` is a bias current from the beta multiplier through a res_high_po and a diode-connected device, decoupled
by a MIM capacitor. It depends on process and temperature by some tens of mV, which moves every band by a few
percent. The bands carry that. ``vfix`` is never derived from ``vdd``, because a fixed point on ``vdd`` would pass
the ripple to ``vreg`` at half weight.

The regulator
-------------

The OTA has two identical NMOS input pairs that share one mirror load. One pair compares ``vctrl`` with ``vreg``,
the other ``vfix`` with ``vreg``. The loop settles where the two pairs are unbalanced by equal and opposite amounts,
so the halfway point holds without matched resistors and without a DC path from ``vctrl``. Each pair sees up to
0.37 V of imbalance, so its linear range must exceed that at every corner. The pass device, its gate capacitance and
the 50 MHz bandwidth are as before.

Gain points and probes
----------------------

The gain point is still Vlo for a band above 900 MHz at Vmid and Vhi for the others. Because the ring's gain
against ``vctrl`` is lower, a gain point moves a band by about 20% instead of 50 to 100%, so every probe (every band
at Vmid and at its gain point) stays between about 450 and 1950 MHz. The ``vco`` bench prints the lowest and the
highest probe at each corner beside the ``cml`` bench's edges. The ring buffers now swing 1.03 to 1.38 V into the
CML divider instead of 0.70 to 1.30 V, and the ``cml`` bench tries every frequency at the lowest and the highest
``vreg`` at which the ring reaches it.

Changes to the plan
-------------------

============================ ================================== ==========================================
item                         plan                               now
============================ ================================== ==========================================
regulator transfer           ``vreg`` = ``vctrl``               ``vreg`` = (``vctrl`` + ``vfix``) / 2
``vreg`` span                0.665 to 1.365 V                   about 1.03 to 1.38 V
gain against ``vctrl``       about 1.3 /V, at most 2.0 /V       0.6 to 1.5 /V, at most 2.0 /V
band bank, code 0 to code 7  about 1.6 times                    about 2.6 times
regulator input              one pair                           two matched pairs on one mirror
============================ ================================== ==========================================
