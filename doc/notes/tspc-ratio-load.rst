TSPC divider: ratio bits read mid-cycle
=======================================

In a behavioural model of the divide-by-2/3 chain with n[3:0] wired straight to the cells, a change from 6 to 8
part-way through a cycle gave single cycles of 4, 10 and 14 tile-clock periods. Each cell reads its bit at its own
clock edge, one to five tile-clock edges after fb rises, so a change that lands between those edges mixes the old
and new ratios. A register now loads the ratio on the rising edge of cell 1's modulus output (m1), one tile-clock
cycle before fb rises, when every read of the cycle is done. The model then gave only the old and the new ratio for
every change between 6 and 12 at every tile-clock phase.
