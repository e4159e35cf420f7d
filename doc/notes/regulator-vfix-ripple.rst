Ripple and spread of the fixed point
====================================

The first ``vfix`` was a pbias copy into a res_high_po and an NMOS diode. In a scratch AC run at tt
(build/osc/scratch) it carried -13.6 dB of the supply at 1 MHz and put -19.5 dB on ``vreg``, far from the 0.2 mV
that 20 mV allows. Three causes were found in turn.

The pbias copy has a saturation voltage near 0.5 V and only 0.4 V across it at tt, so it sat in triode. The current
is now mirrored through ``nb`` into a wide lvt PMOS diode, whose copy (0.25 V of saturation, l = 2 um) feeds
``vfix``.

The bias cell's pbias itself moves about 30% of its current per volt of ``vdd``, which gave -30 dB on ``vfix`` and
on every tail. The regulator now takes pbias through a 390 kohm and 3.2 pF low-pass to ``vdd``, and ``vfix`` through
a 390 kohm and 4 pF low-pass to ``vss``. Both poles are near 100 kHz and load only gates.

With the resistor carrying most of ``vfix``, the beta multiplier's rising current made ``vfix`` run from 1.30 V at
fast to 1.53 V at slow, which again left the copy in triode at 1.71 V and 125 C. Most of the resistor was replaced
by a weak-inversion lvt diode in series with the NMOS diode, whose fall with temperature cancels the current's rise.
``vfix`` is now 1.42 to 1.47 V over the corners and both crossings, and it carries -43 to -45 dB at 1 MHz at tt,
slow and fast (-36 dB at fast, 125 C and 1.71 V).
