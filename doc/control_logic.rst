Control logic
=============

The control logic is not built yet. The lock bench stands in for its calibration (the band search and the gain
trim run on ring simulations at the preset voltages), and everything else below is the set of rules that the
logic must follow when it is written. Each rule has a pending row until a bench shows it.

Clock gating around presets and band changes
--------------------------------------------

The tile clock must be gated before any preset is applied or any band is changed, and ungated only after the
quiet phase (16 consecutive reference cycles with no up or down pulse wider than the detector's threshold). A
preset drives vctrl to a fixed voltage in a band chosen for another frequency, so the ring can run well above the
old and the new target while the filter settles. For example, a step from 350 to 300 MHz that leaves the band
presets Vmid in a slower band, and the tile clock runs at 410 to 466 MHz until the loop pulls it back. Only steps
that stay inside the band's guarded window may run with the clock on. The logic bench must check that the
ungated clock never runs in a preset state.

Temperature margin of the band table
------------------------------------

The band table and the guarded window are taken at one temperature, but the die can move from -40 to 125 C after
calibration. The guard must be derived from ring sweeps at both temperature extremes, so that a ratio accepted
cold still locks inside 0.70 to 1.30 V hot, and the table counts must be refreshed before a later step relies on
them. The model must cover calibration at one extreme and operation at the other.

Ratio changes
-------------

All four ratio bits must reach the TSPC divider together, from one register launched half a reference period
after the divider's load edge, so that no bit changes while the divider loads its next ratio. A skewed 0111 to
1000 change can otherwise load 1111 and stretch one feedback cycle to 15 tile clocks. A transistor bench must
step the ratio from 7 to 8 and back at every corner.

Quiet-phase and late-pulse detection
------------------------------------

Ungating and lock detection must use a transistor detector of the difference between the up and down pulses,
not the raw pulse widths. In lock both pulses last for the PFD's reset delay, which is longer than 0.5 ns at the
slow corner, so a test of the raw widths would never see a quiet phase. The detector's threshold must be measured
at every corner, used by the model, and the detector must be part of the lock run.

Start-up wait for the regulator's fixed point
----------------------------------------------

``vreg`` sits halfway between ``vctrl`` and ``vfix`` (see the oscillator transfer), and ``vfix`` comes from the
bias current through a 390 kOhm and 4 pF filter, a time constant of about 1.6 us; the bias copy that feeds it has
a filter of the same kind. A band count taken while ``vfix`` still moves reads a ring that is not the one the loop
will run, so the start-up sequencer must wait at least ten time constants, 16 us or 800 reference cycles, after
the bias is enabled before the first band count. The figure is from the cell's element values, not from a run;
the logic bench must hold the wait as a count of reference cycles.
