Lock run: reference placed against a partial count
==================================================

The lock run of the first landing looked for the first feedback edge in a start run with the pump on and placed the
reference 1 ns ahead of it. The TSPC divider leaves the operating point in the middle of a count, so that edge came
after a short first cycle (6.4 ns at tt), and the pump, driven by a PFD that had only seen feedback, had already
pulled vctrl down before it. The reference then met the second feedback edge about 7 ns late and the loop slipped a
cycle.

The second edge is not a full count either. With the schematic of the first landing at tt and the ring kicked at
the operating point, the first rising feedback edges came at 6.3, 18.0 and 38.0 ns (lock bench, build/lock/run4,
latency and pre-runs), because the divider takes its ratio word at the second or third edge. A placement against
the second edge failed there. Without the kick the first edge came at 15.6 ns.

The transistor runs of the whole loop (the hold run and `make lock-full`) now place the reference from a pre-run of
the same start with the pump off. It finds the first feedback edge that follows the one before it by a reference
period within 5%, and the judged reference edges are placed against that edge. The runs themselves keep the pump on
from the operating point, and each earlier feedback edge of the pre-run gets a reference edge of its own, ahead of
it by the settled offset (none in `make lock-full`), so that the PFD sees balanced pairs and is clear when the judged
cycles begin. Holding the pump off until a reference edge had cleared the PFD did not work (see the note on the
pump enable).
