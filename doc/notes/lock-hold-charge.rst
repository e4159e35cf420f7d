Hold run's charge at fast under the fitted wire loads
=====================================================

Failure
-------

On revision 7ecaafc (schematic, with the divider and converters from their extracted layout) the lock bench at fast
met every part of the lock definition but one: the hold run's first cycle after the 200 ps move took 13.89 fC out of
the pump's switches against 9.50 fC expected, 46 % high, and the bench allows 30 % either way (run
``build/try/v-lock-fast``). At tt and slow the same check passed with 13.36 fC against 11.50 fC and 13.44 fC against
14.50 fC (``build/try/v-lock-tt``, ``v-lock-slow``). Before the wire loads it had passed at fast with 13.52 fC
against 10.50 fC, 29 % high (CI of 5c2dd0d).

Cause
-----

The expected charge was the code times the nominal 2.5 uA unit times 200 ps. The pump's unit follows vdd over the
filter's resistance by design, so that Icp R holds at every corner, and the model bench measures it at 3.07 uA at
fast, 2.45 uA at tt and 1.96 uA at slow (runs ``build/try/v-model-*``). At fast's code 19 that alone puts the charge
23 % above the nominal figure, which left 7 % for everything else. The rest is the transistor loop itself. The
charge of each hold cycle against its phase offset gives a slope of 64.3 uA against the 58.4 uA that the pump
sources in DC, and a zero-charge offset about 20 ps below the settle run's static phase error (scratch analysis of
the hold run's waveforms, ``build/try/holdfix``). The settle run is not the cause: with ``reltol=1e-4`` added its
static phase error moved from 20.2 to 18.3 ps.

Two circuit changes were tried on the hold deck and not kept. Routes of 10 fF for ``up`` and ``dn`` and 5 fF for
``upb`` and ``dnb`` (the PFD between the pump and the detector) left the first cycle's charge at 13.99 fC, and a PFD
output stage of twice the width as well gave 14.55 fC. A feedback driver of 2.5 times the width in the TSPC divider
moved the zero-charge offset to 11.8 ps, but left the slope at 65.2 uA.

Fix
---

The bench now expects the pump's up current, measured by the pump's own deck at its code and the settled ``vctrl``,
times the 200 ps move, and keeps the 30 % either way. The nominal figure is printed beside it as
``lock.hold_nominal_fc`` and is not judged. The change corrects the reference of the check, not its width: at slow
the charge now lies 18 % above the expected figure where it lay 7 % below the nominal one. The figures of every
corner come from the CI run named in the README. The measurement costs one DC sweep of three points, about 2 s of
processor time a corner.
