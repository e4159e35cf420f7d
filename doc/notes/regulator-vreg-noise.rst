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

Not fixed on this branch, which only adds the bench. The regulator is being redesigned on a separate branch, and
the row stays unmet until that design is measured here.
