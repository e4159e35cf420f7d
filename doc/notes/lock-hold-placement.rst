Hold run: reference edges placed from a run that was not the same run
=====================================================================

Failure
-------

In the earlier session's lock runs (``build/lock/final-tt``, ``-slow``, ``-fast``, schematic) the settle run
locked at every corner, but the hold run's first judged cycle carried a net pump charge of 33.1 fC at tt against
the 11.0 fC that a 200 ps move with Icp code 5 gives, and 2 count errors at slow. The judged reference edges had
been placed on the feedback edges of a pre-run with the pump off, while the hold run had the pump on from its
start, so the two runs drifted apart during the TSPC divider's partial counts and the reference did not land
200 ps ahead of the settled offset.

Fix
---

Both runs now have the pump on and the same deck up to one moment. Until that moment the reference source is the
inverse of the feedback (a B source on ``v(fb)``), so the ref node repeats every feedback edge one inverter delay
later and the PFD sees paired edges while the divider loads its ratio. The pre-run follows the feedback to its
end; the hold run switches to placed edges just after the feedback's last fall before its first full count,
where both inputs of the source are low, so it is the pre-run up to the switch and the placed edges land where
the pre-run predicts. ``make lock-full`` starts the same way.

Status
------

Built in ``src/bench/lock.cpp``. Its first run at tt stopped at the bench's 20-minute limit on a slower machine.
On this machine the CI run of revision a85ba6b placed the judged edges right at every corner (first judged offset
moved by 199.7 to 199.8 ps), but its charges were still 29.1, 4.2 and 4.1 fC against 11.0 fC, for the second cause
in ``doc/notes/lock-operating-point-sources.rst``. With that mended, the lock bench at tt (run
``build/me/lock-tt``, schematic) gave 10.87 fC against 11.00 fC, no count error, and ``lock.locked`` = 1.
