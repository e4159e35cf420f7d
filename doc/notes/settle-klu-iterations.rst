Settle run on KLU with the quiet regulator
==========================================

Failure
-------

With the quiet regulator the lock bench at tt did not finish within its 20 minutes (run ``build/try/lock-tt`` of
revision 3617f62 in a second worktree). The settle run had started and written nothing after 18 minutes, where
the latency and settle runs together took 239 CPU s before.

Cause
-----

A copy of the settle deck cut to 20 ns took 26 Newton iterations a time point and 17.6 s on KLU, and 5 iterations
a point and 1.1 s with ``.options sparse`` added. The old regulator in the same deck took 0.8 s on KLU. Only this
deck, with the fitted oscillator's behavioural sources on ``vreg``, is affected: the ring, ripple, agree and noise
benches ran at their usual cost on the new regulator. KLU's handling of this matrix was not traced further.

Fix
---

The settle deck selects the sparse solver after the header, as the regnoise deck does. Over 200 ns it takes 6.3 s
against 4.8 s for the old regulator on KLU.
