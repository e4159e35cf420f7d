TSPC divider: bench run time
============================

The first divider bench took 555 s of CPU at tt for its nine runs (schematic, `signoff sim` into
build/divider/base-tt), against 5 minutes a corner for a block bench. Scratch decks of the ratio-6 case at 660 MHz
showed where the time went. The operating point with the supplies up took 4 s at tt and 27 s at slow, where gmin
stepping and source stepping both failed before a transient operating point was found, because the dynamic nodes of
the TSPC cells have no DC path while the clock stands still. The sparse solver's factor and solve took a quarter of
every iteration. The pulse source's four breakpoints a cycle added about 13 time points to the 60 a cycle that the
step limit set, and a fixed wait of 36 clock cycles covered any state that the ratio register could wake up in.

Every source in the bench now starts at zero and the supplies ramp up in 1 ns, so the operating point is trivial and
the divider powers up within the run. The clock is a sine squared by two inverters, which has no breakpoints, the
step limit is a fiftieth of the clock period, and the deck uses KLU, which gave the same edges as the sparse solver
to within 1e-6 ps. Device bypass cuts a further quarter and moved no edge by more than 2 ps at fast. The ratio is
checked over eight feedback cycles in every case, from the third feedback edge after power-up, by which time the
double-sampled register must hold the word. At every corner the register woke up at 4 and held the ratio from the
second feedback edge on. The run is sized for a first feedback cycle that ends within 8 clock cycles, and a run that
ends with fewer than eleven feedback edges is repeated long enough for any wake-up state.

The bench now takes 203 s of CPU at tt, 233 s at slow and 226 s at fast with no ratio error (schematic,
build/divider/final-tt, final-slow and final-fast), on a machine that other simulations shared. No case needed the
longer run.
