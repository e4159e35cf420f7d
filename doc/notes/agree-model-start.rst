Agreement bench: the model's start frequency
============================================

The first agreement run at tt (``build/agree/tt-first``, schematic and model) gave 9.2 % against the 20 % limit,
with the model's feedback phase drifting away from the transistor loop's from the first cycle. The model had been
started at the ring frequency averaged over the transistor pre-run's last cycle, which read 0.124 % slow. In that
pre-run the reference follows the feedback 69 to 88 ps late, so every cycle carries a small down kick on ``vctrl``
and the average frequency is not the ring's frequency at rest, which was only 0.011 % off its fit.

The model now starts from the transistor loop's own ``vctrl`` and C1 voltage half a period before the first placed
reference edge, with C1 moved so that the model ring at rest runs as fast as the transistor ring at rest, and with its first
feedback edge at the measured offset. The same corner gives 3.0 % (``build/agree/tt``). The kick is still in both
sequences before the step, at 27 to 31 ps a cycle, and it is the same in both.
