TSPC divider: mixed ratio from a clean change
=============================================

With a single register taking n[3:0] on the rising edge of m1, a step from 7 to 8 with all four bits switching
together gave one cycle of 15 tile-clock periods when the bits switched 225 to 275 ps before the load clock crossed
mid-supply (scratch decks at tt and 600 MHz, the switching instant stepped by 25 ps across the edge). The
transmission-gate flip-flops saw ld and ldb about 150 ps apart, and in that gap both PMOS pass devices conducted,
so the rising bit (n3) was still taken while the falling bits (n0 to n2) were not. The divider now samples n twice,
at the end of a cycle (m1 rising) and at the start of the next (m1 falling), and the ratio register takes the word
at the following rising edge of m1 only when the two samples agree. A word caught mid-change never matches the
other sample and is dropped, so a new ratio now applies from the second or third rising edge of fb after n changes.
In 130 runs of the same step (bits together, and with 200 ps of skew in four orders, stepped by 50 ps across both
sampling edges) only cycles of 7 and 8 were seen.
