Model bench: no full feedback count at -40 C
============================================

Failure
-------

The model bench at tt and -40 C (``signoff sim ... model --corner tt --at temp=-40``, run ``build/model-case/tt_cold``
of revision 95326f0, schematic) stopped in the divider chain's latency run at N = 6 with no feedback cycle of a
full count among the edges at 0.07, 51.25, 64.54 and 77.85 ns, so it wrote no parameter file.

Cause
-----

The run lasts 90 ns. The CML divider's outputs start toggling about 44 ns into the run at -40 C against about 23 ns
at 25 C, and the TSPC divider takes its ratio word at the second or third feedback edge, so the first two cycles
after start-up are short (13.3 ns). The next, full cycle would have ended near 98 ns. The divider itself divides
correctly once it runs, with the tile clock at 300 MHz from the 600 MHz input.

Fix
---

A latency run that ends before a full count is repeated once, 40 ns longer (``divider_latency`` in
``src/bench/model.cpp``). At -40 C the N = 6 run was repeated and the bench finished (run
``build/model-case/tt_cold`` of revision 7179ba7). The runs at 25 and 125 C and at the sign-off corners find their
full count in the first run, so they cost nothing more.
