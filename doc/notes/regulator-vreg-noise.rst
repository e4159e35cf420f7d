Noise on vreg
=============

Failure
-------

The regnoise bench measures 285 uV rms on ``vreg`` from 1 to 25 MHz at tt, 345 uV at slow and 251 uV at fast,
against the 70 uV of the ``regulator_noise`` row (runs ``build/try/regnoise-tt``, ``build/try/regnoise-slow`` and
``build/try/regnoise-fast`` of revision 39cb02a, schematic). The ring is the mean load of a 1200 MHz ring at the
calibrated band, which takes 1.21 to 1.35 mA and looks like 2.7 to 3.7 mS and 0.80 to 0.94 pF.

Cause
-----

The density is flat to within a factor of two over the band (82, 57 and 53 nV/rtHz at 1, 10 and 25 MHz at tt), so
the error amplifier's own noise reaches ``vreg`` across the whole loop bandwidth. The three largest instances are
the tail sinks of the two degenerated pairs at tt and slow (``xs1a``, ``xs2b`` and ``xs1b``, 39 % and 41 % of the
power together), and at fast the NMOS output mirror (``xn2`` and ``xn1``, 34 %) ahead of ``xs1a``. No single device
dominates: 14 to 17 % is the largest share.

Fix
---

The regulator was redesigned for more transconductance per unit of noise current. Both pairs run at about 500 uA
a side on 1.2 kohm of degeneration, every tail sink has a res_high_po in its source, and the gate's dominant pole
comes from a capacitor to ``vdd`` (``regulator-noise-sinks.rst``, ``regulator-noise-peaking.rst`` and
``regulator-noise-window-bottom.rst``). The regnoise bench gives the figures below (runs
``build/try/rn-regnoise-tt``, ``-slow`` and ``-fast`` of revision 3617f62, schematic).

====== ======= ============================================== ==================
corner noise   largest contributors                           bias and regulator
====== ======= ============================================== ==================
tt     52.3 uV ``xf1`` 20.0 %, ``xf2`` 17.2 %, ``xn2`` 9.4 %  2.73 mA
slow   67.2 uV ``xf1`` 20.5 %, ``xf2`` 18.5 %, ``xn2`` 10.0 % 2.91 mA
fast   42.1 uV ``xf1`` 19.4 %, ``xf2`` 15.8 %, ``xn2`` 8.8 %  2.62 mA
====== ======= ============================================== ==================

The row's 70 uV is met at every corner. The 55 uV aimed at for margin is missed at slow, where the fold sources
give about 43 uV together. Their drains sit 0.25 to 0.3 V below ``vdd``, so their gm/I cannot fall below about 8,
and only more pair current would lower them further.
