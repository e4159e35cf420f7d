Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through
it by hand and with small behavioural calculations. Each finding below was shown by a failing case, and the plan
was fixed. The last column names the test or run that covers the finding in this project, or says plainly that its
test belongs to work that is not built yet. Every such test is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The gain count at Vhi in the band chosen for N = 12 drove the ring to 1.6 to 1.9 GHz, far above the CML
       divider's reach, so the count was wrong and release from Vhi ran away.
     - high
     - The gain point is Vlo for a band above 900 MHz at Vmid (a count above 99, about 930 MHz, since P6) and Vhi
       otherwise, and every probe stays inside the divider's locking range at every corner.
     - The lock bench calibrates with this rule at every corner. The ``cml`` bench sweeps past both edges at both
       ends of the buffer supply. The ``model`` bench counts excursions over cold start, the table, every search, hop and
       step (``divider_bound``: 0 at every corner).
   * - DR2
     - A 3-bit binary search never counts code 000, so at N = 12 and slow the gain count mixed two bands and read
       25 to 35% high.
     - high
     - The chosen band is always counted at Vmid, code 000 included, before its gain point.
     - The lock bench's calibration counts the chosen band at Vmid whatever the search visited. The logic bench
       case that ends in 000 is in the ``logic`` bench, and the planted fault that skips the Vmid count must fail it.
   * - DR3
     - Waiting for four lock windows before ungating the tile clock made a full-range change take about 12 us.
     - high
     - The tile clock is ungated after 16 quiet reference cycles, and the lock bit follows later.
     - ``model`` bench ``range_settling``, 6 to 12 and 12 to 6 timed on the ungated tile clock, at every corner
       (figures in the README).
   * - DR4
     - A trim proportional to N over the count difference let the bandwidth follow N / N_cal (2.2 to 3.9 MHz
       within one band).
     - high
     - Icp = G 2N / K, recomputed at every ratio. The plan read K(f) on a logarithmic scale; the ring is nearly
       linear in vctrl, so K is now the straight line through the band's two counts (see the trim transfer).
     - The Verilated trim sets the model's codes, and the lock bench uses the same rule. ``loop-test`` checks the
       trim's scaling with ratio and gain, and ``trim_test.sh`` the logic's codes. The ``model`` bench judges
       bandwidth and margin at every ratio in every band after trim, at every corner.
   * - DR5
     - A 50 MHz step out of the band needed a full search of about 8 us against the 3 us limit.
     - high
     - A band table is counted at start-up, and a step out of the guarded window takes the next band from it.
     - ``model`` bench ``step_settling`` over every single step at every corner, and the ``logic`` bench's step
       cases. A hop keeps ``vctrl`` instead of presetting Vmid, and C1 is 45 pF (see the design note on step
       settling).
   * - DR6
     - 23 dB of regulator PSRR turned 20 mV of supply ripple into a 0.18 to 0.25% frequency shift.
     - medium
     - At least 30 dB at 1 MHz across the whole control window at every corner.
     - The ``ripple`` bench at every corner at the band and ``vctrl`` of highest gain (``supply_ripple``), and at
       the slow-and-cold crossing (``doc/crossings.rst``).
   * - DR7
     - At 0.8 GHz/V and N = 12 a 64-cycle count difference is about 13 counts, so one count is 8% of bandwidth.
     - medium
     - Every count is taken with the TSPC divider at 6, which doubles the counts at high ratios.
     - The loop equations count at divide-by-6 (``loop-test``). The ``logic`` bench runs the count windows in eight
       phases against the feedback edge, and the ``model`` bench keeps every resulting trim code.
   * - DR8
     - Phase margin at slow fell to 54.6 deg with a 15% trim error, 1 ns of divider latency and 0.1 pF of
       parasitics on vctrl.
     - medium
     - C1 = 55 pF (45 pF since the step-settling note) and C2 = 0.95 pF including every measured parasitic on
       vctrl, divider latency in the loop equations, trim error within 10%.
     - The filter's drawn C2 is 0.95 pF less the measured capacitance on vctrl. The loop equations carry the
       latency. The ``model`` bench measures C on ``vctrl`` and the latency at every corner and judges
       ``phase_margin``.
   * - DR9
     - A target below every band looked reachable by extrapolation, so the loop railed vctrl and raised no flag.
     - medium
     - ``cal_fail`` is set when no band in the table reaches the target or no quiet phase comes within 8 us.
     - ``logic`` bench: a target above and one below every band on the two derived cases, both ending in
       ``cal_fail`` (``calibration_failure``: 2).
   * - DR10
     - Bandwidth was undefined, and a -3 dB reading would fail the upper bandwidth limit at every ratio.
     - low
     - Bandwidth is the open-loop unity-gain crossover, where phase margin is read, and the -3 dB frequency is
       printed beside it.
     - ``loop-test`` checks a 2.9 MHz crossover and a -3 dB frequency near 5.5 MHz on the nominal loop.

Second review
-------------

A second reading of the plan found six more cases. They were worked from the plan and the specification, and each
was then checked against the circuits where a circuit exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A step from 350 to 300 MHz that leaves the band presets Vmid in a slower band with the tile clock running,
       so the tile sees 410 to 466 MHz at a voltage scaled for 350 MHz.
     - high
     - The tile clock is gated before any preset or band change and ungated after the quiet phase.
     - The logic gates ``out_en`` before every preset and band change (a hop no longer presets, but stays gated
       until its quiet phase); the ``logic`` bench checks every run for a cycle with the clock ungated under a
       preset.
   * - R2
     - Calibrated at -40 C and warmed to 125 C, a band accepted at 1.24 V needs about 1.37 V, outside the control
       window.
     - medium
     - The search takes the accepted band nearest Vmid, the guard's edges sit inside the window by the shift of
       the remaining drift, the regulator's fixed point rises with temperature, and ``temperature_drift`` is a
       binding row.
     - The ``drift`` bench sweeps every band cold and hot at each corner's process and supply, locks every band
       and ratio accepted at one extreme on the curves of the other (``temperature_drift``) and prints the ring's
       drift (``ring_drift``). The drift fell from 30 to 35 % to 20 to 24 % over the swept span, short of the 8 % that
       the guard allows after three recorded attempts (the design note on temperature drift), so both rows and the
       ``logic`` bench's ``temperature_cases`` stay on the pending list with the case itself.
   * - R3
     - The ring buffers run on vreg, so the CML divider's drive depends on the band as well as the frequency. A
       buffer on 0.70 V stopped the divider above 1022 MHz at tt.
     - high
     - The divider's tails take their DC current from a mirror and the buffer clocks are coupled onto their gates,
       so the current moves 1.4% between buffer swings of 0.70 and 1.30 V. The ``cml`` bench tries every
       frequency with the buffer on the lowest and on the highest vreg at which the ring reaches it.
     - ``cml`` bench at every corner.
   * - R4
     - A bare preset ladder charging C1 through tens of kohm leaves vctrl well short of the preset during the
       gain count, so the trim reads the gain 47% low.
     - high
     - A buffer drives the selected tap onto vctrl and onto C1's inner node while a preset is applied, and it is
       off in release.
     - ``preset`` bench at every corner (``preset_settling``, at most 200 ns to within 5 mV).
   * - R5
     - Ratio bits that change while the TSPC divider loads its ratio can load a mixed word (0111 to 1000 loading
       1111) and stretch one feedback cycle to 15 tile clocks.
     - high
     - The divider samples the word at the end of a cycle and at the start of the next and loads it only when the
       two samples agree. The logic will also launch all four bits together half a reference period from the
       load edge.
     - ``ratio`` bench at every corner (the project's row ``ratio_step``): 26 steps from 7 to 8 and back, the
       word launched by four kit flip-flops on the falling reference edge, placed from 400 ps before the divider's
       load edge to 94 % of the cycle.
   * - R6
     - In lock both PFD outputs last for the reset delay plus the flip-flop's clear time, 470 ps at tt and 659 ps
       at slow, so a test of raw pulses wider than 0.5 ns never sees a quiet phase at slow.
     - high
     - Ungating and lock detection use a transistor detector of the difference between up and down, with its
       threshold measured at every corner.
     - ``detector`` bench at every corner (rows ``detector_threshold_low`` and ``_high``) and the model's ``late``
       from the measured threshold. The detector is in the loop top level, and the lock bench's hold run prints
       the cycles in which it flags (``lock.hold_late_cycles``, not judged).

Review of the first landing
---------------------------

The first loop on transistors was read again, its CI run repeated in a clean clone and the ``vco`` bench run at the
two crossings. Three more faults were found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring's gain over frequency was 2.3 /V near 1 GHz and 4.9 to 7.5 /V near 0.70 to 0.80 V at tt, and every
       band spanned about 350 to 1700 MHz, so the bands moved the ring by only 1.6 times. Through 30 dB of PSRR,
       20 mV of ripple gave 0.3 to 0.5% at the low end, and the trim read K 1.6 times high.
     - high
     - ``vreg`` is placed halfway between ``vctrl`` and a fixed point of about 1.45 V taken from the bias current
       (``doc/oscillator_transfer.rst``), so the ring never runs near threshold. The band bank was enlarged to
       about three times.
     - ``vco`` bench at every corner: the project's row ``ring_gain`` (at most 2.0 /V over the whole swept span),
       with ``ring_low``, ``ring_high`` and ``band_overlap``. ``ripple`` bench at the highest-gain point.
   * - L2
     - At ss, 1.71 V and -40 C, band 0 at ``vctrl`` = 0.70 V did not oscillate (``vreg`` 0.708 V, buffered clock
       at 0 V), so a gain point at Vlo or a loop that starts low would stall.
     - high
     - The ring's supply stays above about 1.05 V over the whole span of the preset ladder, and the ``vco`` bench
       fails a run whose buffered clock is not rail to rail.
     - ``vco`` bench at both crossings and with passives against transistors, recorded in ``doc/crossings.rst``.
   * - L3
     - The whole transistor loop costs 25 to 50 CPU seconds a reference cycle and needs 60 to 100 cycles to settle,
       but the lock run stopped after 30, so ``lock_typical`` was never met.
     - high
     - The specification's two runs: a settle run with the ring and dividers as fitted stand-ins, and ten
       transistor cycles started in lock that show the right count and a correction of the right sign. The whole
       transistor run is kept outside CI as ``make lock-full``.
     - ``lock`` bench at every corner; ``make lock-full`` at tt, recorded in the README.

Review of the follow-on work
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A settle run that stops when the lock definition first holds does so near cycles 17 to 19 from a 1 ns
       error, inside the undershoot, where the mean offset is still about -80 ps.
     - high
     - The settle run runs a fixed 170 reference cycles (250 until the settle runs on the quiet regulator came
       within 2 ps of their end by cycle 102 at the latest). Lock and static phase error are read over the last
       ten, and the run counts as settled only when that mean moved by less than 2 ps over the twenty cycles
       before.
     - ``lock`` bench at every corner (``lock.settle_drift_ps``).
   * - F2
     - The transistor ring differs from its fitted stand-in by a small error at the same ``vctrl``. At +0.15% the
       hold run's ten-cycle drift of ``vctrl`` turns negative on a correct loop.
     - high
     - One transistor ring run with the loop's loads at the settled ``vctrl`` measures the error, the hold run's
       start ``vctrl`` is corrected by ln(1 + error) / K, and the sign is judged on the net pump charge of the first
       reference cycle after the move, taken at the pump's switches (``doc/notes/lock-hold-charge-slow.rst``).
     - ``lock`` bench hold run (``lock.hold_epsilon_pct``, ``lock.hold_charge_fc``), and the ``agree`` bench at
       every corner, whose model starts from the transistor loop's own filter state after the epsilon run
       (``agree.epsilon_pct`` and ``agree.residual_pct``, ``model_agreement``).
   * - F3
     - Rerunning the model bench's whole measurement set and 21 transistor cycles at 50 s each takes 31 to 33
       minutes, past the 30-minute limit of a bench.
     - high
     - The ``agree`` bench measures only what the step response uses (the chosen band near lock, the pump at the
       lock code and ``vctrl``, the PFD reset, the regulator pole, the filter and the divider latency), skips the
       settle run, and runs 12 cycles after the step. A CPU tally of CI is kept.
     - ``agree`` bench CPU time (``agree.cpu_s``) at every corner, and the CPU tally (``doc/cpu_tally.rst``).
   * - F4
     - At 2.0 /V a gain point 0.3 V above Vmid took a band at 880 MHz to 1556 MHz at slow, past the divider's
       1521 MHz, and Vlo at 1.71 V lay below the window that the ``vco`` bench swept.
     - high
     - The ``vco`` bench sweeps every band over the ladder's own taps at the corner's supply and prints the lowest
       and highest probe beside the ``cml`` bench's edges, and the worst trim chord error.
     - ``vco`` bench (``probe_min_mhz``, ``probe_max_mhz``, ``trim_chord_error_pct``) against the ``cml`` bench's
       edges in the README, and the ``model`` bench's ``divider_bound`` at every corner.
   * - F5
     - A design that meets ``ring_low`` and ``ring_high`` reaches every legal ratio, so a committed tt parameter
       case has no target that calibration cannot reach, and ``calibration_failure`` could never be shown.
     - medium
     - Two cases generated from the tt case with every band scaled so that 1200 MHz, and then 600 MHz, is out of
       reach.
     - ``logic`` bench on ``tests/cases/model`` (both unreachable targets end in ``cal_fail``).

Review of the oscillator transfer
---------------------------------

The change of the plan's transfer (``vreg`` halfway between ``vctrl`` and ``vfix``, the larger band bank and the
regulator with two degenerated pairs, written in ``doc/oscillator_transfer.rst``) was read by one reviewer, a
helper of this project, who was given only the specification and that document, not the plan, the cells or the
runs. Its nine findings and what the project did with each are below. A finding is answered by a run only where
the last column names one; the others wait for the work named there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Finding
     - Severity
     - Answer
     - Covered by
   * - T1
     - The probes (every band at Vmid and at its gain point, 343 to 1959 MHz over the corners) reach beyond the
       540 to 1320 MHz that the specification binds the CML divider to, so the band table could count a divider
       that fails.
     - high
     - The divider is held to its measured locking range at each corner, not only to the specification's
       binding range: the ``cml`` bench's lowest and highest divided input lie outside the probes at every
       corner (fin_lo 250 MHz, the end of its sweep, and fin_hi 1977, 1521 and 2500 MHz at tt, slow and fast
       against the highest probes of 1473, 1088 and 1959 MHz).
     - ``vco`` bench (``probe_min_mhz``, ``probe_max_mhz``) beside the ``cml`` bench in the README, and the
       ``model`` bench's ``divider_bound`` at every corner.
   * - T2
     - ``vfix`` is a diode stack on a bias current, so its temperature drift moves every band; over -40 to 125 C
       it could shift the bands past their overlap.
     - medium
     - The lower diode is an lvt device in weak inversion whose fall with temperature cancels the current's rise;
       ``vfix`` lies between 1.41 and 1.47 V at the three corners and both crossings.
     - ``vco`` bench at both crossings (``doc/crossings.rst``), with ``band_overlap`` met at every corner. The band
       guard from sweeps at both temperature extremes belongs to the control logic (pending).
   * - T3
     - Two input pairs that each see up to 0.4 V of imbalance leave the OTA's transconductance and its offset
       dependent on ``vctrl``, and with it the rejection of supply ripple.
     - medium
     - Each pair is degenerated by a res_high_po between split tails, and the ripple is measured at the point of
       highest gain.
     - ``ripple`` bench at every corner (``supply_ripple`` met: 0.092, 0.088 and 0.110 % at tt, slow and fast in
       an earlier session's runs).
   * - T4
     - Mismatch of the two pairs' tails changes the weight of ``vctrl`` in ``vreg`` away from one half, and with
       it the gain that the trim must correct.
     - low
     - The trim measures the gain it corrects, so a changed weight moves Icp, not the loop's bandwidth; the
       measured weight d ``vreg`` / d ``vctrl`` is 0.46 to 0.50 on the schematic.
     - ``lock`` bench (``trim_error_pct``). The ``pump`` bench's 20 mismatch samples run the trim on each sample's
       own ring and bands, and their code moves between 20 and 25 at tt.
   * - T5
     - A gain of 0.54 to 1.09 /V gives the gain count fewer counts between Vmid and the gain point, so the trim's
       count resolution could exceed the plan's 10 % budget.
     - medium
     - The count length is the control logic's; it is set there against the lower gain.
     - The trim's code is exact against the linear rule for every ratio and count difference up to 300
       (``tests/rtl/trim_test.sh`` in ``make test``), and the ``model`` bench's bandwidth rows are met at every corner.
   * - T6
     - ``vfix`` is filtered by a resistor and a MIM capacitor and takes microseconds to settle after the bias
       starts, so a band count taken early reads a different ring.
     - medium
     - The control logic waits for ``vfix`` after enable before its first count.
     - The sequencer waits 800 reference cycles after ``bias_en`` before the first count (``doc/control_logic.rst``),
       checked by ``tests/rtl/sequence_test.sh`` in ``make test``.
   * - T7
     - The second input pair, the cascodes and the ``vfix`` branch add current, against the specification's
       power limit.
     - low
     - The lock bench measures the loop's power with those branches in place, against the limit of 14 mW.
     - ``lock`` bench (``power_mw``, from the hold run).
   * - T8
     - At the top of band 0 the gain falls to 0.54 to 0.57 /V, below the 0.6 /V at which the trim's largest code
       still sets the loop gain, so the trim saturates there.
     - medium
     - Left as is: the calibration picks the slowest band that reaches the target at Vmid, so the loop does not
       settle at the top of band 0 for any ratio at the corners run so far. It is written in
       ``doc/oscillator_transfer.rst``.
     - ``lock`` bench calibration at every corner, and the ``model`` bench's bandwidth rows after trim at every
       corner.
   * - T9
     - Noise of the ``vfix`` branch and of the regulator's tails reaches ``vreg`` at half weight and adds to the
       jitter.
     - medium
     - ``vfix`` is filtered, and its noise enters the jitter budget as a source of its own.
     - Later work: the noise runs and the jitter row (pending).

Review of the proposed trim change
----------------------------------

The proposed linear-scale trim and guard (``doc/trim_transfer.rst``) was read by one reviewer, a helper of this
project, who was given only the specification and that document and worked its cases by hand and with small
calculations. The change has since been built. The answers below say what was done, and the covering column names
the runs; the figures of the model bench's own parameters come from ``build/try/model-slow`` (slow, this
revision's schematic), ``tests/cases/model/tt.params`` (tt) and ``build/modelbench/fast`` (fast, the schematic
before the filter change, whose bands are unchanged).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - P1
     - At N = 12 at the top of band 0 (0.55 GHz/V) the rule asks for 101 uA and the code stops at 31; at 1.71 V
       the crossover would be about 2.27 MHz, and a gain 2.4 % lower misses the window. N = 10 and 11 also reach
       the limit below 0.60 and 0.66 GHz/V.
     - high
     - The schematic's bands are steeper than the case assumed: the largest code that the rule asks for on the
       measured bands is 31.7 (N = 8 in band 2 at slow, counts 73 and 88), so the code range of 1 to 31 is kept and
       that one point runs 3 % low. A sixth bit is not built.
     - ``model`` bench ``bandwidth_low`` at every corner, which includes that point.
   * - P2
     - A band whose gain falls with ``vctrl`` read through the chord on the other side of Vmid: at N = 6 with a
       gain slope of -0.4 to -0.5 /V the trim is 28 to 32 % high, past the bandwidth or the slow margin.
     - medium
     - The measured curvature is small: the vco bench prints the straight chord's worst error over the window
       (``vco.trim_chord_error_pct``, now on the linear chord), and the model's bandwidth figures use each band's
       measured local gain at the lock point. A third tap is not counted.
     - ``vco`` bench chord figure and ``model`` bench bandwidth rows at every corner.
   * - P3
     - With the window scaled by vdd (1.1875 V top at 1.71 V), band 0 reaching 1200 MHz at 1.20 V is rejected
       and N = 12 fails calibration; at 1.89 V a 600 MHz target 35 mV inside the window is rejected in one of four
       count phases.
     - high
     - The guard is kept on the vdd-scaled ladder, so that it is a pure count comparison. On the measured bands
       N = 12 sits in band 0 at 1.093 V at slow (94 mV inside 1.1875 V) and N = 6 in band 7 at 0.827 V at fast
       (40 mV inside 0.7875 V, short of the 50 mV asked for). Every ratio is reached at every corner.
     - ``model`` bench: every ratio reached at every corner (no ``cal_fail`` over the steps and range changes).
   * - P4
     - The supply cancels only if the pump unit scales with vdd; a beta-multiplier unit would leave +5.3 % and
       -4.8 % at 1.71 and 1.89 V.
     - medium
     - The pump's unit is already a supply fraction across a res_high_po matched to the filter's (the model bench
       measures its Icp R error at 2.0 to 2.7 %), so the cancellation holds; P1 is the cost.
     - ``model`` bench pump rows at every corner.
   * - P5
     - A difference of two counts can be off by up to two counts, 5.7 to 12 % of the trim, and with rounding the
       worst trim error is -6.7 and +12.6 %.
     - low
     - The two-count bound is stated in the trim transfer. A 128-cycle count is not used, because it would add
       1.28 us to a full-range change (9.2 us at slow against 10 us). The model runs the trim on the counts of eight
       count phases, so the bound is inside its bandwidth figures.
     - ``model`` bench bandwidth rows at every corner.
   * - P6
     - A band just above the 900 MHz split counted at Vlo at 1.89 V runs the ring at 528 to 554 MHz for gains of
       1.1 to 1.18 GHz/V, at or below the 540 MHz end of the specified divider range.
     - medium
     - The split moves to a count of 99 (928 MHz), and the probes stay inside the divider's measured range, which
       reaches 250 MHz at every corner on the ``cml`` bench.
     - ``vco`` bench probe figures; ``model`` bench ``divider_bound``.

Review of the third landing
---------------------------

The landings of the lock, logic-and-model and corner work were read again, CI was repeated in a clean clone, the
whole transistor loop was run at tt outside CI, and the regulator's output noise was simulated once with .noise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The search kept the slowest band that reaches the target at Vmid, so every lock point lay between the
       guard's lower edge and Vmid. At tt a 1200 MHz ring calibrated into band 0 at 0.750 V, one count inside the
       guard, where a colder die has 50 mV left.
     - high
     - The search, the hop and the table's fallback take, among the bands that the guard accepts, the one whose
       predicted lock ``vctrl`` lies nearest Vmid, in the RTL and in the benches' C++ search alike. The guard is
       derived from the ring's drift, the drift was reduced, and ``temperature_drift`` is binding.
     - ``logic`` bench: cold starts to N = 10 and 12 lock in the accepted band nearest Vmid (this case fails on the
       RTL of the old rule), and the logic and the C++ rule take the same band and code on the tt, -40 C and
       125 C cases at every N. The ``lock`` bench at tt now calibrates N = 12 into band 1 at about 1.04 V. The drift
       itself is not brought to 8 % (V1 stays open with ``review_temperature_drift``).
   * - V2
     - ``vreg`` carries about 330 uV rms from 1 to 25 MHz at tt (the ring as its mean load), 40 % from the output
       mirror, 42 % from the tail sinks of the degenerated pairs and 14 % from the fold sources, of the order of the
       whole 12 ps jitter budget.
     - high
     - The project's row ``regulator_noise``, at most 70 uV at the lock point of a 1200 MHz ring at every corner,
       and a regulator redesigned for it.
     - ``regnoise`` bench (``regulator_noise``: 52.1, 67.4 and 41.8 uV at tt, slow and fast, CI runs of 8b03dd3 and 72e01a5,
       schematic; the fold sources xf1 and xf2 now give 35 to 38 % of it). The redesigned regulator's input holds part
       of a cycle's pump charge on ``vctrl`` for several cycles, so the lock bench's hold charge is taken at the
       pump's switches (``doc/notes/lock-hold-charge-slow.rst``).
   * - V3
     - CI took about 37 minutes of wall time on 8 cores and about 10,600 CPU seconds, about 90 minutes on a 2-core
       machine before the layout, flow and noise runs.
     - medium
     - CI's processor time stays under 10,000 CPU seconds and is recorded; cuts come before additions.
     - CPU tally (``doc/cpu_tally.rst``): 11,186 CPU seconds in the CI run of 7f42313, over the limit, after the
       ripple bench's quiet run was shortened and the whole-loop runs were started from one operating point with
       the divider's ratio register preset (13,442 CPU seconds in the CI run of 6ac43d4 on the same machine). Open.
   * - V4
     - The README and the plots named absolute folders of one machine, and the recorded whole-transistor run
       predated the 45 pF filter, the linear trim and the detector.
     - low
     - Runs are named by revision and by their folder relative to the project, and ``make lock-full`` is rerun.
     - README and ``doc/lock_full.png`` from ``make lock-full`` at revision 14f8983 (35 reference cycles to lock).

Review of the work after the third landing
------------------------------------------

One reviewer, who had no part in it, read the specification, the plan and the work items that follow the third
landing, and worked concrete cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the 0.75 to 1.25 V guard an 8 % drift moves a lock point at the guard's edge by 71 to 128 mV, past the
       window. Band 0 at N = 12 at tt was accepted at 0.7506 V and, calibrated hot and run cold, locked at
       0.666 V. Steps after the die warms use the stale table.
     - high
     - Each guard edge sits inside the window by the lock-point shift of a ring faster or slower by 1 + lambda,
       T (1 + lambda) - Cmid <= S and Cmid - T (1 - lambda) <= S in counts, with lambda = 2/25 from the 8 % of
       ``ring_drift``. The logic bench's temperature cases calibrate at one extreme, move the bands to the other
       over 200 us and step 12 to 6 and back on the stale table.
     - ``drift`` bench (``temperature_drift``, pending: -117.5, -98.0 and -175.9 mV at tt, slow and fast), ``vco`` bench
       (``vco.guard_margin_mv``: 72.4, -2.1 and 132.9 mV at tt, slow and fast; the slow corner's shortfall lies at 956 MHz, between the ring targets of N = 9 and 10, which are held), ``logic`` bench (``temperature_cases``, pending: calibrated at 125 C
       and run at -40 C passes, calibrated at -40 C and run at 125 C leaves the window during a hop).
   * - G2
     - A fault reruns its row's whole bench at every corner, so the model-row fault costs the model bench three
       times, and noise runs placed in the model bench are paid twice; with the noise bench, the extracted divider
       and the ISF CI would reach 11,400 to 14,000 CPU seconds.
     - high
     - CI brought to at most 9,000 CPU seconds before additions: every bench runs on ngspice's KLU solver (the lock
       bench at tt in 538 instead of 733 CPU s with equal figures), the pump bench runs each sample at the trim's
       lowest code instead of a band search, and the drift bench takes 12-cycle ring runs.
     - CPU tally of the closing CI run (9298 CPU seconds).
   * - G3
     - Forming (``vctrl`` + ``vfix``) / 2 with a resistor pair fails at any size, through the filter's leakage or
       a 1.9 MHz pole in the loop, and the fold sources alone give about 100 uV.
     - high
     - The resistor pair is ruled out and the two-pair OTA is kept; the noise redesign is the next piece of work.
     - ``regnoise`` bench of the CI run of 8b03dd3: pairs at 0.5 mA a side on 1.2 kohm (I R 0.6 V at tt, 0.8 V at
       slow), no resistor pair on ``vctrl``.
   * - G4
     - The benches calibrated through their own C++ search, which would keep the old band choice while the RTL
       took the centred one, so lock, agreement and noise would be judged at a lock point the product never uses.
     - medium
     - One rule, ``choose_band`` in the loop library, called by the benches' band search on a start-up table of
       every band, with the RTL checked against it.
     - ``logic`` bench: the logic and the C++ rule take the same band and code on the tt, -40 C and 125 C cases
       at every N.
   * - G5
     - A ``vfix`` that rises by 0.14 to 0.19 V over temperature leaves the copy device 0.15 to 0.17 V at 1.71 V
       and 125 C; anchored hot at 1.46 V instead, ``vreg`` at the bottom of the window falls to about 0.98 V at
       -40 C, below the floor the ring buffers were designed for.
     - medium
     - ``vfix`` blends a flat branch with one that rises with temperature, 1 to 3, anchored at 1.45 V at the top
       of slow, so it rises by 0.07 V at slow, 0.10 V at tt and 0.14 V at fast (at the top of slow the copy devices keep 0.289 and 0.258 V and the pass device 0.366 V at Vhi, and the floor of ``vreg`` at -40 C is 1.018 V at fast and 1.030 V at the slow-and-cold crossing).
     - ``vco``, ``cml`` and ``ripple`` benches at every corner and the crossings (``doc/crossings.rst``), which reach
       the new ``vreg`` floor.

Review of the fourth landing
----------------------------

The landings of the temperature work, the quiet regulator and the drawn divider were read as a designer would, CI
was repeated in a clean clone, and the ring's and band bank's wire loads were scaled in a trial of the ``vco`` bench
at slow. The repair work that followed was reviewed in turn (X1 to X5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The rule of 0.4 fF a terminal reads low against the drawn cells (206.9 against 25.6 fF in ``cml_div2``,
       30.5 against 6.8 fF in ``cml2cmos``), and with the ring's and band bank's wire loads at 2 to 4.5 times the
       rule ``ring_high`` at slow falls from 1376.5 to 1247.6 to 1015.7 MHz.
     - high
     - A rule fitted to the drawn cells, applied to every undrawn cell, and a ring mended to keep 1320 MHz at slow.
     - The rule, 0.531 fF a terminal and 0.251 fF a um of span, rms 6.4 fF over 20 nets (``make wire-fit`` at
       2a3b38e, extracted layout), is in every undrawn cell and on the routes between blocks (``doc/parasitics.rst``),
       which gives the ring nodes 20.1 and 25.5 fF against 7.6 fF. The ring's stages are 2.25 times wider and the
       band plates 1.95 times larger (``doc/notes/ring-range-wire-load.rst``). CI of f3ae976: ``vco.fmax_mhz``
       1729.6, 1390.5 and 2105.4 MHz at tt, slow and fast, with ``ring_high_margin`` met at every corner.
   * - W2
     - The cml bench of the divider's own configuration holds bias, regulator, ring and bands as schematics, so
       ``cml_low`` and ``cml_high`` are judged on the schematic and stand pending.
     - high
     - The ring buffer drawn as a leaf cell, and that bench fed from a committed table.
     - ``ring_buffer`` is drawn by ``layout/ring_buffer.py`` (6.26 by 10.37 um, 64.9 um2, 16.2 fF of extracted
       wiring) and passes DRC and LVS in ``signoff/cml_div2.toml``, whose cml bench now holds ``ring_buffer``,
       ``cml_div2`` and ``cml2cmos`` alone, with the row ``buffer_duty`` of its own (45 to 55 % at 1320 MHz).
       ``signoff run signoff/cml_div2.toml`` on revision c688f44 with the table of ``make cml-table`` at 74e119c
       judged ``cml_low`` at 250 MHz (the sweep's end) and ``cml_high`` at 2096.7, 1521.0 and 2500 MHz at tt, slow
       and fast on the extracted layout, and both rows left ``signoff/pending``. In the CI run of cce39a2 that
       configuration ended in SIGNOFF PASS, with the same figures and ``buffer_duty`` at 51.3, 47.5 and 53.3 %.
   * - W3
     - ``make lock`` stopped with "gnuplot: not found" on a machine without gnuplot.
     - medium
     - The plotting targets install gnuplot-nox when it is missing, and every target that runs the loop's
       configuration draws the layout first.
     - ``make lock`` in a clean clone with an empty HOME after gnuplot-nox was removed (revision 4e58536 of the
       repair work): gnuplot installed, the lock bench met at tt.
   * - W4
     - The drawn divider's ``ip`` and ``in`` lines are 31 and 52 um long (18.4 and 20.8 fF).
     - medium
     - Matched lines within 2 %, and the duty cycle printed.
     - The slave latch is the master turned about a shared supply rail, so the outputs meet in a channel with equal
       runs. ``signoff extract`` at 4386d67 gives ``ip`` and ``in`` 14.50 and 14.50 fF, ``qp`` and ``qn`` 15.92 and
       15.91 fF. The latches are 28.3 um wide instead of 41.0 um and the clock lines about 30 um instead of 80 um; the
       cell is 2316.1 um2 against 3884.9 um2. The cml bench prints the tile clock's duty cycle at 1200 MHz: 51.5,
       50.6 and 52.8 % at tt, slow and fast in the run of W2.
   * - W5
     - The records were made on five revisions.
     - low
     - Every record rerun on one revision.
     - ``make tuning``, ``make cml-table``, ``make lock``, ``make lock-full``, ``make locking-range``, ``make
       crossings`` and ``make layout-png`` ran on revision 74e119c, side by side, and each plot's title names it.
       ``make crossings`` marked its revision "with uncommitted changes", which were the other records' outputs
       written while it ran. ``make model-case`` failed there (the model bench's cml runs lacked the new bias
       include) and ran on c688f44, which differs only in that call.
   * - W6
     - The RTL's own tests did not run in CI.
     - low
     - ``make test`` runs every ``tests/rtl/*.sh``, and a script that fails or cannot run fails it.
     - CI, through ``make test``.
   * - X1
     - The divider configuration's cml bench finds the buffer supply by running the ring.
     - high
     - A committed table of the buffer supply against frequency and of the tails' reference current.
     - ``tests/cases/cml_table`` holds, beside the reach of bands 0 and 7, the bias block's ``nbias`` current that
       the vco bench reads in its first run (10.00, 10.52 and 9.67 uA at tt, slow and fast). The bench copies the
       block's ``nbias`` diode and decoupling and feeds it that current, so neither the ring nor the bias block runs
       in that configuration (run of W2).
   * - X2
     - With the wire between blocks scaled too, the top at slow is about 1220, 1100 and 1000 MHz at 2, 3 and 4
       times, and ``vreg`` at slow can rise only about 0.04 V.
     - medium
     - The range comes from width within the 14 mW of ``power``; ``ring_high_margin`` may stay pending after three
       attempts.
     - The range comes from width and lighter fixed loads, with ``vreg`` at the top of slow at 1.377 V as before and
       the pass device twice as wide (300 um) for the ring's 2.9 mA there. Power at tt is 13.28 mW in the CI of
       f3ae976 against 14 mW, and ``ring_high_margin`` did not need to stand pending. Each 0.25 of stage width cost
       about 0.2 mW at tt in the attempts of ``doc/notes/ring-range-wire-load.rst``.
   * - X3
     - Moving the buffers out of ``ring`` would drop their share of the ring's current from the decks that read it.
     - medium
     - Every deck that holds the ring adds the buffers on the sensed supply.
     - The loop top level and the vco, ripple, model_regulator, model_vctrl, isf and ringnoise decks place the
       three buffers and both dummies beside the ring, on ``vring`` behind the sense source in the vco and
       model_regulator decks. ``make tuning`` at 74e119c: ``ring_high`` 1736.6, 1396.2 and 2113.8 MHz at tt, slow
       and fast.
   * - X4
     - A buffer at the divider's input breaks the stages' symmetry.
     - medium
     - The buffer sits beside the ring core and every ring node carries the same load.
     - Each ring node carries one buffer input and the same 1.3 fF route, and the buffer on ``b4`` and ``b5`` reaches
       the divider on ``clk`` and ``clkb``. The dummies are 3.41 um plates, 25.8 fF at tt, equal to the new
       divider's clock input and its route (``doc/notes/ring-dummy-load.rst``).
   * - X5
     - A met row could move to the pending list after three attempts.
     - medium
     - Only ``ring_high_margin`` may stand pending; every row met before stays met.
     - CI of d8212c0: every row met before is met, with the figures of the CI run of 7f42313. CI of f3ae976, on the
       new ring and wire loads: every row met before is met at tt, slow and fast (figures in the README); the
       pending list holds the same spec rows as before. ``lock_corners`` at fast needed the hold run's charge check
       referred to the pump's measured current instead of its nominal unit, with the same 30 % either way
       (``doc/notes/lock-hold-charge.rst``).

Review of the fifth landing
---------------------------

The landings of the divider's locking range on the extracted layout, the fitted wire rule, the RTL tests in CI and
the cuts of processor time were read as a designer would, CI was repeated in a clean clone, and the fitted rule was
written into the ring and band bank of a copy and the ``vco`` bench run at slow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The 10,000 CPU s line held the layout work open through three landings of cuts by seconds (11,186, 11,664
       and 12,531 CPU s at the hours of the project's runs, 10,558 at a quiet hour), while the flow and the jitter
       waited. What is left lies in runs whose length the rows fix, and the lock and agree benches cannot merge.
     - high
     - 10,000 CPU s stays the aim, every new run states its cost, and no work item is held open for the figure
       alone. The noise runs are priced before they go in.
     - ``doc/cpu_tally.rst``, with the hour of each run and the cost of each new run at every corner and under the
       model-row fault (CI of ac5d624). The impulse sensitivity run misses its aim of 60 CPU s a corner by about a
       factor of two, for the reason given in ``doc/phase_noise.rst``. The TSPC divider's ratio register, named as
       the lever left, was not changed.
   * - Y2
     - The fitted rule puts 17.2 fF on ring nodes ``b0`` to ``b3`` and 21.2 fF on ``b4`` and ``b5``; on revision
       61db5e7 the ``vco`` bench at slow then gives ``ring_high`` 1158.9 MHz against 1200 MHz.
     - high
     - The ring is mended under the fitted rule to keep 1320 MHz at slow within 14 mW (own row
       ``ring_high_margin``).
     - The ``vco`` bench at every corner under the fitted rule: 1729.6, 1390.5 and 2105.4 MHz at tt, slow and fast
       in the CI of f3ae976 and the same figures in the CI of ac5d624, with ``power`` at 13.28 mW at tt (W1, X2).

Review of the jitter work after the fifth landing
-------------------------------------------------

The jitter work item was read against the locked limits and the tally before it was filed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - Merging the lock and agree benches leaves rows with no bench, because the locked rows name their figures,
       and a jitter figure printed outside the model bench would be read by no row.
     - high
     - Both benches stay, and the jitter and the spur are printed by the model bench.
     - CI of ac5d624: ``jitter`` and ``reference_spur`` read ``model.jitter_ps`` and ``model.spur_dbc`` at tt, slow
       and fast (``doc/phase_noise.rst``). The lock and agree benches are unchanged.
   * - Z2
     - A merge saves at most about 1,100 s, and an ISF run of 50 kicks four cycles apart after 30 ns of settling
       costs about 100 CPU s a corner and runs six times with the model-row fault.
     - high
     - The ISF run's length is priced as kicks x cycles x steps, aimed under 100 ns and 60 CPU s a corner, and its
       cost under the fault goes into the tally.
     - The run is 20 kicks x 20 cycles x 200 steps, 415 ns, at 120, 122 and 119 CPU s at tt, slow and fast in the CI of
       ac5d624, and again at every corner under the pump-reference fault (114 to 119 s, ``doc/cpu_tally.rst``). It
       misses both aims because
       the regulator rings for some 20 cycles after each kick (``doc/notes/isf-linearity.rst``).
   * - Z3
     - A 500 ps step in a run that also judges hold raises the quiet-phase detector, and a step under about 145 ps
       fails the hold run's charge check at slow.
     - medium
     - No merged run; the hold run keeps its 200 ps move and the agree run its 500 ps step.
     - The lock and agree benches, unchanged, in the CI of ac5d624.
   * - Z4
     - The spur from the pump bench's worst mismatch sample needs a result from another bench, which knows no lock
       point and no ring gain.
     - medium
     - The model bench computes the spur from its own pump run at the lock code and the ring gain at its lock point,
       bounded at the 100 ps that ``phase_error_pump`` allows, with the spur at the pump's own offset beside it.
     - The model bench at every corner (``spur_dbc`` and ``spur_nominal_dbc``, CI of ac5d624).
   * - Z5
     - A pending line for the stretch row ``reference_spur`` would be a line under which nothing fails.
     - low
     - The spur is printed at every corner, met or not, and never stands pending.
     - CI's printed figures; ``signoff/pending`` holds no ``reference_spur`` line.
