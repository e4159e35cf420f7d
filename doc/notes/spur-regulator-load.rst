Spur run with a current-sink load
=================================

Failure
-------

The first spur run of the model bench (PFD, pump at code 24, filter and regulator at tt, the feedback edge 100 ps
behind the reference, five reference cycles) loaded ``vreg`` with a DC current sink of the ring's mean current at
the lock point, 2.33 mA, and later with a 1.6 pF capacitor beside it. ``vctrl`` never settled into a periodic
ripple. It swung by up to 130 mV with a period of about 15 ns and a growing amplitude, and the first harmonic read
5.4 mV, a spur of -31.8 dBc (scratch runs ``build/try/spur``, revision 18b4d3c before the fix, schematic).

Cause
-----

The regulator is designed for the ring as its load, which draws more current as ``vreg`` rises. An ideal sink
takes that conductance away, and the regulator then rings at about 65 MHz and pulls ``vctrl`` through its input pair.
The same deck without the regulator gave a clean ripple that repeats from the second cycle, with a ramp of 0.1 mV a
cycle from the offset's net charge.

Fix
---

The ring stands in as ``vreg`` over its mean current, a resistor, with its switched capacitance I / (``vreg`` f)
beside it, both from the band's measured curve at the lock point. The regulator stays in the run, because its input
pair is most of the capacitance on ``vctrl``. With that load the ripple repeats from the second cycle, and the bench
reads the last two of three cycles, at 20 to 25 CPU s a corner for its three runs.
