Output buffer: late first pulse after a marginal enable
=======================================================

With a single sampling latch ahead of the gate latch, the en edge was bisected onto the sampling instant to within
1e-16 s (scratch deck of the buffer alone into 200 fF, tt, 600 MHz). The sampling latch then stayed undecided for
most of the low phase, and the first output pulse started 80 ps late and was 10% narrow, although it reached full
swing. Half a clk cycle was all the time a marginal sample had to settle before the gate latch closed. Two more
latches now sit ahead of the sampling latch. In the same bisection at tt and slow the first latch stayed between 20
and 80% of the supply for 840 to 900 ps, and every output pulse kept its normal width to within 2 ps.
