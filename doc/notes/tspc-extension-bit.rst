TSPC divider: extension bit at the wrong cell
=============================================

With n3 ORed into the modulus input of cell 1, the behavioural model of the chain still gave cycles of 4 to 8 after
a ratio change, with the load register clocked by either fb or m1. The OR let cell 1 read n3 in each of its own
cycles, and some of those reads fell after the load edge but before the end of the division cycle. n3 now enters
the modulus flip-flop of the last cell (next m2 = q2 or not n3), so cell 1 sees it only through that register and
only at the point in the cycle where the other bits are read.
