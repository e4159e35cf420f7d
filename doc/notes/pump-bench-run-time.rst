Run time of the pump bench
==========================

Failure
-------

Every mismatch sample ran the band search and gain trim for N = 12 on its own ring before the pump ran, so that the
pump worked at the sample's own code. With the vco bench's ring runs of 32 cycles the 20 samples took 742 CPU
seconds at tt (run ``build/pump/full``, schematic), and 423 s after the probes were cut to 14 cycles. The centred
band choice needs the start-up table of every band at Vmid and at its gain point, 16 ring runs a sample, which
would have taken the bench to about 900 CPU s.

Cause
-----

The ring runs served only to pick the code. The trim sets Icp = G 2N / K with K the band's gain in Hz/V, so the code
follows the gain over frequency at the lock point and hardly N. The pump's offset behaves as a fixed charge per
reference cycle, so the static phase error falls as the code rises. On the schematic at tt (runs
``build/try/pump-nom``, ``build/try/pump-samples`` and ``build/try/pump-floor`` with this bench change on revision
282d29d, and ``build/try/pump-floor14`` on revision bd15a5c):

=========== ======================= =====================================
code        nominal sample (ps)     20 mismatch samples (ps)
=========== ======================= =====================================
9           -44.6                   -101.0 to 106.3 (two outside 100 ps)
14          not run                 -78.0 to 71.0
17          -23.1                   -67.0 to 71.3
31          -15.7                   -52.1 to 54.3
=========== ======================= =====================================

Fix
---

Each sample now runs the pump once at the lowest code that the trim may set, ``trim_code_floor`` (14), and no ring.
The model bench prints the lowest code over every band and ratio that the guard accepts after trim
(``model.trim_code_min``), and the project's row ``trim_code_floor`` holds it at 14 or more at every corner, so
that no lock point runs below the code at which the pump bench holds its row. The lowest code on the schematic is
15, at fast (band 3 at N = 8 near 0.81 V, run ``build/try/m-model-fast`` of revision bd15a5c), and 17 was first
chosen before that run. Code 9 is what a ring at the
``ring_gain`` limit of 2.0 /V would need, and there two of the 20 samples miss 100 ps. A sample now takes about
7 CPU s.
