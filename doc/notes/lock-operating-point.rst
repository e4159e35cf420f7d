Whole-loop run: operating point away from its preset
====================================================

The hold run's pre-run at tt (schematic of the first landing, vctrl preset to 1.0754 V, pump off) started with
vctrl at 0.375 V, vreg at 0.41 V and no ring oscillation, and the bench failed later on a ring with no edges. The
epsilon run just before it, preset 1.5 mV lower, had started correctly. In the pre-run ngspice's gmin and source
stepping had both failed, and the transient operating point that it fell back on does not hold the .ic values. The
whole loop has many bistable parts (ring stages, CML latches, TSPC and PFD flip-flops), so the operating point is
marginal and took 17 to 35 s of CPU even where it converged.

A second fault came from the same cause. With the pump on, the hold run's operating point left the TSPC divider in
another state than the pre-run's with the pump off, so its first rising feedback edges came at 6.1 and 19.0 ns
instead of 12.8 and 37.8 ns. The reference edges placed from the pre-run then missed every feedback edge, and the
hold run counted one error and a charge of -381 fC (lock bench at tt and slow, build/lock/final-tt of the first
pass, oscillator of this revision).

The lock deck now kicks the ring (b0 at 0 V, b1 at vreg), as the vco deck does. The first run of the whole loop in
a bench (the latency run, or the pre-run of `make lock-full`) writes its operating point to operating_point.sp, and
every later run holds all of those nodes as .ic, except the pump's own nodes, which follow its enable, and the nodes
that the run presets. Every later run thus starts with its dividers and latches in the same state, and its
operating point costs about 6 s. Every run of the whole loop is also checked to start with vctrl within 1 mV of its
preset, so a missed operating point fails the bench where it happens.
