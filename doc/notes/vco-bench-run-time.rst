Run time of the vco bench
=========================

The first version of the bench swept every band at 0.70, 0.80, 1.00, 1.20 and 1.30 V and at the ladder's three taps.
Each band's first point was sized from a fixed lower bound on the ring frequency with the time step at 3.5 times
that bound, and every later point from the point below it, with the step taken at 1.1 times its frequency raised at
2.5 /V. At slow and fast it took 336 and 384 s of CPU (runs in build/osc/first/vco-slow and -fast), against the
plan's 5 minutes a corner. The first point of every band ran about 2.5 times longer than it needed, and the later
points had 70 to 90 steps a cycle.

The time step now follows 1.05 times the point below, raised at 1.6 /V, and each band's first point takes its bounds
from the band above it, which is faster by the ratio of their period steps. A fixed point within 60 mV of a tap is
dropped, because the tap serves the local gain as well. The same sweep now takes 253, 285 and 353 s at tt, slow and
fast (build/osc/vco-tt, -slow and -fast). The fast corner still runs past 5 minutes, within the 10-minute limit of
the bench.
