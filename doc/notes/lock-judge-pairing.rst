Lock decision missed a locked run
=================================

A lock run with the behavioural ring and transistor bias and filter ended with a worst offset of 16.8 ps and a
tile clock error of -77 ppm, yet it was judged not locked. The judge paired feedback edges with the reference edges
of the last ten cycles, taking only feedback edges inside the span, and it wanted a partner for at least one end
edge. The feedback edge of the first cycle came 17 ps before its reference edge, outside the span, and the last one
came 1 ps after the final reference edge, so neither end had a partner. Each cycle's opening reference edge now
owns the feedback edges within half a period of it, and every opening edge must have exactly one. A unit test with
feedback early at the start of the span and late at its end covers the case.
