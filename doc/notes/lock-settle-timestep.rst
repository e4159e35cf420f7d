Settle run: phase error set by the time step
============================================

The first settle runs at tt (transistor bias, PFD, pump, filter and regulator around the fitted oscillator,
scratch decks under build/lock/scratch, 20 to 40 reference cycles) gave feedback offsets that moved by up to 70 ps
when only the largest time step was changed from 100 ps to 25 ps, and by 113 ps at 1 ns. The runs with the larger
step were also noisy from cycle to cycle. The solver's default truncation tolerance (trtol = 7) let it step across
the PFD's reset pulse and the feedback edge, so each cycle's pump charge and edge time carried an error of its own.
The settle deck now sets trtol = 1 with a largest step of 250 ps. Its offsets stay within 1.5 ps of a run with a
10 ps step over the same 20 cycles, and the run costs about 0.7 s of CPU a reference cycle, against 5 s with a
10 ps step.
