Filter buffer offset
====================

At tt the first buffer placed Vmid 24 mV above its ladder tap. The lvt input pair at l=0.15 and the
lvt loads at l=0.35 had low output resistance, and the output stood about 0.25 V away from the mirror
node. The pair was lengthened to l=0.5 and the loads to l=1, which leaves about 1 mV at Vmid. The offset
still grows towards the ends of the window (about -7 mV at Vhi and +6 mV at Vlo), so the preset steps
are about 2 % short of 0.3 V.
