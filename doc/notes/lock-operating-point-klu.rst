Whole-loop operating point on KLU
=================================

Failure
-------

With every bench on ngspice's KLU solver, the first run of the lock and agree benches at tt (the latency run, which
starts with no operating point of an earlier run) failed dynamic gmin stepping, true gmin stepping and source
stepping, and then sat in the transient operating point for over 25 minutes (run
``build/signoff/lentick/spec/lock/tt/latency`` of revision 14f8983, schematic with the blended fixed point). The
same runs at slow and fast converged on KLU.

Cause
-----

The same deck converges on the default sparse solver by true gmin stepping (a copy of that run folder with
``.options sparse`` added, and one with the header's ``klu`` removed). The whole loop's operating point is a hard
start for the solver, because the ring, the CML latches and the TSPC and PFD flip-flops are bistable, and KLU's
pivoting takes another path through the stepping than the sparse solver's. It was not traced further.

Fix
---

The bench writes ``.options sparse`` into the operating-point file that the first run includes, so that run solves
on the sparse solver. Every later run of the bench starts from that run's operating point as ``.ic`` lines, which
replace the file, and stays on KLU.

The first run of each bench was then the latency run, which spent all of its 72 ns on the sparse solver: 184 s of
CPU at tt against 85 s for the 61 ns pre-run on KLU (CI run of 6ac43d4, under full load). The sparse solver now
solves only a run of two time steps, whose operating point every run of the bench takes as ``.ic`` lines, the
latency run included.
