Hold run: charge of the first cycle from the pump's enable
==========================================================

The first hold runs held the pump off through pumpen until a reference edge had cleared the PFD, and enabled it
about 18 ns before the first judged reference edge. The net charge into the filter over the first judged cycle was
38.5 fC against the 2.5 fC of Icp times 200 ps (schematic of the first landing at tt, build/lock/run5), and 79.6 fC
against 11.0 fC on the oscillator of this revision (build/lock/live2). vctrl jumped by 35 mV at the first up pulse.
With en low the pump parks its source nodes on the rails and its dump buffer is off, so the dump node drifts to
1.75 V. After the enable the buffer slews it back towards vctrl at about 8 mV/ns, and the first switch-over to vctrl
shares the source node's charge with the filter (scratch runs under build/lock/scratch/p1 and p2, with the pump
nodes saved). Presetting the dump node alone still left the sink's node 0.4 V away 18 ns after the enable.

The hold run and `make lock-full` now keep the pump on from the operating point, and the PFD is kept clear by
reference edges paired with the partial counts before the judged cycles (see the note on the partial count).
