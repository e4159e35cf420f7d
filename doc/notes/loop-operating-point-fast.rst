Whole-loop operating point at fast under the fitted wire loads
==============================================================

Failure
-------

With the fitted wire loads and the widened ring (revision 56cf763), the lock and agree benches at fast never left
their first run. That run solves the operating point of the whole transistor loop on ngspice's sparse solver, whose
.ic lines every later run of the bench takes. At fast its dynamic and true gmin stepping and its source stepping all
failed, and ngspice's transient operating point then ran for more than 30 minutes without an answer (runs
``build/try/v-lock-fast`` and ``build/try/v-agree-fast``, stopped by hand). Both benches met at tt and slow on the
same revision (``build/try/v-lock-tt``, ``v-lock-slow``, ``v-agree-tt``, ``v-agree-slow``).

Cause
-----

Not isolated to one node. The same deck converged at once with a shunt conductance on every node, which points at a
node left with almost no DC path in some stepping state, such as the band bank's open plates behind their weak
pull-ups or the ring buffers' dummy MIM loads, both of which grew in this change. KLU had already failed this
solve at tt before the change, which is why the bench takes the sparse solver for it.

Fix
---

The operating-point run alone carries ``.options rshunt=1e12``, 1 Tohm from every node to ground, which draws at
most 1.9 pA from a node at fast's 1.89 V, against the pump's microamperes and the filter's nanoamperes of leakage.
The run then converges in 7 s of wall time at fast (scratch copies of the deck in ``build/try/opfix``, where
more gmin and source steps, KLU, and no operating-point iteration all failed as before). The runs that measure take
its .ic lines without the shunt. The figures of the lock and agree benches at every corner come from the CI run
named in the README.
