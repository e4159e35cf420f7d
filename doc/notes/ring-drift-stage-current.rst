Ring stage changes do not remove the drift's rise with vreg
===========================================================

Failure
-------

Beside the fixed point, the ring's own stages were tried as the carrier of the temperature coefficient. Each change
ran in a scratch ring bench at tt with ``vreg`` held by a source (ring, bands and divider load, bands 0 and 7, -40
and 125 C, ``build/scratch``, on the cells of revision 91a86ce). The table gives how much slower the ring runs hot
than cold at 1.0, 1.2 and 1.4 V of ``vreg``, and band 0's cold frequency at 1.2 V.

======================================================= =================== =================== ===========
ring                                                    band 0              band 7              band 0, 1.2 V
======================================================= =================== =================== ===========
as built                                                10.5, 25.1, 32.3 %  -3.2, 12.5, 21.3 %  1559 MHz
standard-threshold NMOS (nfet_01v8, 6 by 0.3 um)        2.0, 20.2, 28.9 %   -9.9, 8.2, 18.1 %   1278 MHz
200 ohm in the source of every ring NMOS                6.3, 18.7, 24.7 %   -6.4, 7.1, 14.4 %   1298 MHz
standard-threshold PMOS (4 by 0.15 um) beside each PMOS -0.8, 15.9, 25.3 %  -13.1, 4.2, 14.6 %  1568 MHz
======================================================= =================== =================== ===========

The source resistors were ideal resistors of the scratch bench, not kit devices. A ring held at its cold current
instead of its cold supply still drifts by up to 25 % (the drift bench's curves of revision 91a86ce, read at equal
supply current).

Cause
-----

Every change shifts the drift by a few percent at every ``vreg`` or slows the ring by about 18 %, and none of them
changes much how fast the drift grows with ``vreg``, by 18 to 27 points from 1.0 to 1.4 V in band 0. That growth
comes from the lvt NMOS, which runs above its zero-temperature-coefficient gate voltage over the whole span and
loses mobility when hot. A stage current that rises with temperature, such as a starving device on the beta
multiplier's current, would carry a coefficient that is largest where the ring is weakest, at the bottom of the
window, which is the wrong way round, and a ring limited by its stage current loses the gain against ``vreg`` that
the bands and the trim need at the top.

Fix
---

Not applied. The ring is unchanged, and the coefficient is in ``vfix`` (``ring-drift-vfix.rst``), which removes the
shift but not the growth with ``vreg`` (``temperature-drift.rst``).
