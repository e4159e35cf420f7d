Guard coverage at fast: 600 MHz sits on band 7's lower guard edge
==================================================================

Failure
-------

With the guard narrowed by lambda = 2/25 at each edge, the vco bench's ``guard_margin_mv`` is 59.6 mV at tt and
6.2 mV at slow, but -39.3 mV at fast (runs ``build/try/vco-tt``, ``vco-slow`` and ``vco-fast`` of revision
cf23cca, schematic). The worst target at fast is 600 MHz (N = 6) in band 7, the only band that comes near it.

Cause
-----

At fast band 7 runs 549 MHz at Vlo (0.735 V) and counts 77.29 at Vmid and 95.79 at Vhi. The lower edge needs
Cmid - T (1 - lambda) <= S, with T = 64 for N = 6, and the exact counts meet it by 0.09 counts (1.5 mV). The
logic reads each count as one of the two integers next to it, as the window's phase against the feedback falls,
and with 78 at Vmid and 95 at Vhi the edge is missed by 2.1 counts (-39 mV). Only the reading 77 and 96 accepts
N = 6 in band 7, and band 6 does not reach down to 600 MHz inside the guard, so a calibration at N = 6 at fast ends
in ``cal_fail`` unless the counts fall that way. The slow band does not reach low enough at fast, because the
ring is fastest there.

Fix
---

Not applied, because it lies in the band bank or the ring (a band 7 a few percent slower at fast), or in the drift
that lambda covers. A smaller lambda would hold the table through less drift than the ``ring_drift`` row allows.
The coverage figure is printed at every corner so that the ring's revision shows where it stands.
