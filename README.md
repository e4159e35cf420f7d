# Lentick

Lentick is the per-tile clock PLL of a many-tile accelerator in SKY130 at 1.8 V. It multiplies a shared 50 MHz
reference to a tile clock of 300 to 600 MHz in 50 MHz steps. A three-stage ring on a regulated supply runs at
twice the tile clock, an injection-locked CML divide-by-2 driven into its tails halves it, and a TSPC divider
brings the tile clock back to the reference. Every analog block is a hand-written SPICE subcircuit on the
sky130A PDK in `cells/`, simulated in ngspice with junction areas and estimated wire loads.

```
ref 50 MHz -> PFD -up/dn-> pump -> filter -vctrl-> regulator -vreg-> ring (3 stages) -> ring buffers
               ^       |           ^ presets                          ^ band[2:0]         | clk/clkb
               |       +-> quiet-phase detector -> late                                   |
               |                   | icp[4:0]                                             v
               |                                                          CML /2 (tail injection)
               |                                                                          | I, Q
               +---- fb <- TSPC /N (6..12) <- tile clock <- CML-to-CMOS <-----------------+
                                                   |
                                                   +-> output buffer (gated) -> 200 fF
```

## Results

Every figure below is from the schematic with estimated wire loads (no block is drawn yet), or from the loop model
on block measurements of that schematic, and each names its run. Unless a line says otherwise they come from one
`bash .ci/run` of revision 89bca62 in a clean clone beside the project (`/work/ci-check4`, 2026-12-23, 2078 s of
wall time on 8 cores), which ended in SIGNOFF OPEN with the three planted faults caught. The CPU time of every bench
and fault is in `doc/cpu_tally.rst`.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| ring_low (`vco.fmin_mhz`) | at most 600 MHz | 376.7 | 274.7 | 530.4 |
| ring_high (`vco.fmax_mhz`) | at least 1200 MHz | 1791.3 | 1358.2 | 2293.7 |
| band_overlap (`vco.overlap_pct`) | at least 10% | 53.4 | 45.9 | 58.9 |
| ring_gain (`vco.gain_max_per_v`, the project's own row) | at most 2.0 /V | 1.05 | 1.09 | 1.00 |
| supply_ripple (`ripple.shift_pct`) | at most 0.2% | 0.092 | 0.088 | 0.110 |
| cml_low (`cml.fin_lo_mhz`) | at most 540 MHz | 250 (end of sweep) | 250 (end of sweep) | 250 (end of sweep) |
| cml_high (`cml.fin_hi_mhz`) | at least 1320 MHz | 1977.3 | 1521.0 | 2500 (end of sweep) |
| preset_settling (`preset.settle_ns`, the project's own row) | at most 200 ns | 74.0 | 86.3 | 57.6 |
| divider_ratio (`divider.ratio_errors`, the project's own row) | at most 0 | 0 | 0 | 0 |
| ratio_step (`ratio.step_errors`, the project's own row) | at most 0 | 0 | 0 | 0 |
| detector_threshold_low (`detector.threshold_min_ps`, the project's own row) | at least 150 ps | 272.4 | 352.5 | 204.9 |
| detector_threshold_high (`detector.threshold_max_ps`, the project's own row) | at most 450 ps | 277.4 | 357.4 | 209.2 |
| lock_typical (`lock.locked`) | 1 at tt | 1 | | |
| lock_corners (`lock.locked`) | 1 | 1 | 1 | 1 |
| phase_error_lock (`lock.spe_ps`, settle run) | within 100 ps | -8.11 | -4.26 | 3.67 |
| phase_error_pump (`pump.spe_ps`, 20 mismatch samples at tt) | within 100 ps, every sample | -62.8 to +61.4 | | |
| model_agreement (`agree.step_error_pct`, transistor loop against the model) | at most 20% | 3.01 | 2.89 | 1.80 |
| power (`lock.power_mw`, hold run) | at most 14 mW at tt | 5.80 | 5.99 (not judged) | 6.80 (not judged) |
| bandwidth_low (`model.bw_min_mhz`, model) | at least 2.25 MHz | 2.64 | 2.61 | 2.67 |
| bandwidth_high (`model.bw_max_mhz`, model) | at most 3.75 MHz | 3.09 | 3.10 | 3.18 |
| phase_margin (`model.pm_min_deg`, model) | at least 55 deg | 59.4 | 58.1 | 59.7 |
| step_settling (`model.step_settle_us`, model) | at most 3 us | 2.10 | 2.68 | 1.54 |
| range_settling (`model.range_settle_us`, model) | at most 10 us | 8.32 | 8.76 | 7.84 |
| divider_bound (`model.cml_excursions`, model) | at most 0 | 0 | 0 | 0 |
| logic_bench (`logic.failures`, model and RTL) | at most 0 | 0 | | |
| calibration_failure (`logic.unreachable_flagged`) | at least 1 | 2 | | |
| reset_unknowns (`logic.reset_unknowns`, Icarus) | at most 0 | 0 | | |
| temperature_drift (`drift.margin_min_mv`, stretch row of the project's own, gates nothing) | at least 0 mV | -300.9 | -276.2 | -303.6 |
| jitter (`model.jitter_ps`), reference_spur (`model.spur_dbc`, stretch) | at most 12 ps rms, at most -35 dBc | not built (pending) | | |
| route_violations, setup_slow, hold_slow, setup_fast, hold_fast (`flow.*`) | 0, and no negative slack | not built (pending) | | |

The logic bench and the reset test have no corner: they run the Verilated and Icarus RTL around the model on the
committed tt parameter case (`tests/cases/model/tt.params`, from a model bench run at tt on revision b060001). The
drift figure misses by about 0.3 V at every corner: the ring runs 14 to 22 % slower at 125 C than at -40 C at a
fixed `vctrl` (`doc/notes/temperature-drift.rst`), and the case is on the pending list.

Figures that no row judges, from the same run:

| figure | what it is | tt | slow | fast |
|---|---|---|---|---|
| `vco.probe_min_mhz`, `vco.probe_max_mhz` | lowest and highest calibration probe, against the cml edges above | 497 to 1473 | 343 to 1088 | 725 to 1959 |
| `vco.gain_min_per_v` | lowest gain over frequency over the swept span | 0.57 | 0.54 | 0.57 |
| `vco.trim_chord_error_pct` | worst straight chord of two trim counts against the local gain, 0.75 to 1.25 V | 3.98 | 7.50 | 4.03 |
| `lock.trim_error_pct` | the trim's K against the local gain at the settled `vctrl` (two ring runs 20 mV apart) | -0.73 | 5.59 | -1.24 |
| `lock.settle_drift_ps` | settle run: change of the ten-cycle mean over the twenty cycles before (limit 2 ps) | 0.01 | 0.09 | 0.29 |
| `lock.hold_epsilon_pct` | transistor ring against the stand-in at the settled `vctrl` | -0.069 | -0.085 | -0.055 |
| `lock.hold_charge_fc`, `lock.hold_expected_fc` | hold run: net pump charge of the first cycle after the 200 ps move, and Icp x 200 ps | 10.26 of 10.0 | 10.82 of 13.5 | 14.59 of 11.5 |
| `lock.hold_count_errors` | hold run: cycles without one feedback edge or without N tile-clock cycles | 0 | 0 | 0 |
| `lock.hold_late_cycles` | hold run: cycles in which the quiet-phase detector flags, taken on the falling reference edge | 0 | 0 | 0 |
| `model.closed_loop_3db_max_mhz` | highest closed-loop -3 dB frequency over the same operating points | 5.86 | 6.10 | 5.76 |
| `model.filter_c1_pf` | C1 as the model bench reads it from the admittance of `vctrl` | 45.1 | 50.5 | 40.0 |
| `drift.outside`, `drift.cases` | band and ratio cases locked outside the window at the other extreme, of those accepted | 14 of 36 | 10 of 29 | 14 of 36 |
| `pump.spe_low_ps`, `_mid_ps`, `_high_ps` | zero-charge offset at Vlo, Vmid and Vhi over the 20 samples (the worst of the three is the row) | -62.8 to 29.9, -32.0 to 53.0, -25.7 to 61.4 | | |
| `pump.icp_code` | the trim's code at N = 12 on each sample's own ring | 20 (16 samples), 25 (4) | | |
| `agree.epsilon_pct`, `agree.residual_pct` | transistor ring against its fit at the start, and what is left after the start is moved | -0.065, -0.011 | -0.086, -0.007 | -0.051, -0.018 |
| `agree.step_error_cycle` | the cycle after the step at which the two phase sequences differ most | 11 | 11 | 5 |
| `ratio.steps`, `ratio.phase_min_pct` to `_max_pct` | ratio steps and the spread of their launch against the feedback cycle | 26, 7.3 to 93.9 | 26, 7.5 to 94.2 | 26, 7.2 to 93.7 |
| CPU seconds, lock bench | calibration / fit, latency and settle runs / trim / epsilon run / pre-run and hold run / whole bench | 58 / 233 / 16 / 24 / 311 / 641 | 54 / 209 / 16 / 24 / 263 / 566 | 58 / 227 / 18 / 40 / 302 / 646 |
| CPU seconds, other benches | agree / model / drift / vco / ripple / ratio | 560 / 327 / 366 / 180 / 246 / 222 | 486 / 347 / 360 / 200 / 180 / 213 | 550 / 376 / 379 / 257 / 332 / 242 |

Every bench stays within its CPU limit at every corner. The pump bench's 20 samples took 423 CPU seconds, over the
5 minutes aimed at (`doc/notes/pump-bench-run-time.rst`). In the pump bench every sample holds well inside 100 ps,
and the zero-charge offset rises with `vctrl` by about 32 ps from Vlo to Vhi on average over the samples.

Which run makes each lock figure: `lock.spe_ps`, `lock.settle_drift_ps` and the lock definition's part of
`lock.locked` come from the settle run (bias, PFD, pump, filter and regulator as transistors; ring, bands,
buffers and dividers as stand-ins fitted in the same bench, 250 reference cycles, judged over the last ten).
`lock.power_mw`, `lock.hold_charge_fc`, `lock.hold_count_errors`, `lock.hold_late_cycles` and the count-and-sign
part of `lock.locked` come from the hold run (the whole transistor loop with the quiet-phase detector, ten
reference cycles from the settle run's end state). `lock.hold_epsilon_pct` comes from the epsilon run and
`lock.trim_error_pct` from two ring runs at the settled `vctrl`.

The whole transistor loop, outside CI (`make lock-full`, tt, revision 1d52df3's bench, run `build/lock-full`,
2026-12-22): from a 1 ns reference lead it met the lock definition after 20 reference cycles (mean offset
-59.6 ps and worst 65.7 ps over the last ten, tile clock -88.6 ppm) in 475 CPU seconds, and stopped there, as the
target does. That run predates the 45 pF C1, the linear trim and the detector in the top level, and has not been
repeated since. Its mean is still inside the loop's undershoot at that point, which is why the lock bench judges
its settle run over the last ten of 250 cycles. The plot is `doc/lock_full.png`. The lock bench's settle and hold
runs at tt are in `doc/lock_transient.png`, drawn by `doc/lock_transient.gp` from the CI run above
(`/work/ci-check/build/signoff/lentick/spec/lock/tt`), and every band's tuning curve at three corners in
`doc/tuning.png` (`make tuning`).

The cml figures are the last frequency that still divided in a geometric walk with two bisection steps, so the
true edges lie a little further out. The calibration probes lie inside the divider's measured edges at every
corner. Every block's shortest bench and the ripple bench at the four crossings of process, supply, temperature and
passives are recorded in `doc/crossings.rst` (`make crossings`).

The agree bench starts the whole transistor loop in lock at N = 12 from the calibration's start voltage, moved by
one epsilon run, steps the reference 500 ps early and follows 12 cycles. The model runs the same step on the band,
pump, PFD, regulator, filter and divider figures that the bench measures at that corner, from the transistor loop's
filter state. The two phase sequences at tt, in ps relative to the cycle before the step, are 520, 376, 246, 155,
92, 51, 26, 11, 2, -3, -6, -7 (transistors) and 524, 373, 248, 162, 104, 66, 41, 26, 17, 11, 9, 8 (model).

Rows that are not met or whose bench is not built yet are listed with their reasons in `signoff/pending`, which
CI prints.

## Blocks

| cell | ports | function |
|---|---|---|
| `bias` | vdd vss en nbias pbias | beta-multiplier bias with start-up, 10 uA mirror references |
| `pfd` | vdd vss ref fb up upb dn dnb | tri-state PFD of two kit flip-flops with a delayed reset |
| `pump` | vdd vss up upb dn dnb en icp4..icp0 nbias vctrl | current-steering pump, Icp = code x 2.5 uA, unit set by vdd over a resistor matched to the filter's |
| `filter` | vdd vss vctrl preset1 preset0 | R = 8 kohm, C1 = 45 pF, C2 = 0.95 pF with parasitics, buffered presets Vlo, Vmid, Vhi |
| `regulator` | vdd vss en vctrl pbias vreg | OTA with two degenerated input pairs and a PMOS pass device, vreg = (vctrl + vfix) / 2, with vfix from the bias current blended from a flat branch and one that rises with temperature, 1.31 to 1.45 V over the corners and -40 to 125 C (`doc/oscillator_transfer.rst`) |
| `ring` | vreg vss b0..b5 clk clkb | three pseudo-differential stages and their buffers (`ring_buffer`) |
| `bands` | vreg vss node band2..band0 | 3-bit switched MIM bank, one a ring node |
| `cml_div2` | vdd vss clk clkb ip in qp qn nbias | injection-locked CML divide-by-2 |
| `cml2cmos` | vdd vss inp inn out nbias | CML-to-CMOS converter, two (Q is a matched load) |
| `tspc_div` | vdd vss clk n3..n0 fb | TSPC divider by 6 to 12 |
| `outbuf` | vdd vss clk en out | glitch-free gated output buffer into 200 fF |
| `pulse_detector` | vdd vss ref up dn late | quiet-phase detector: flags a reference cycle whose up and down pulses differ by more than its threshold; its flag is the loop top level's `late` output to the logic |

The loop top level, `cells/lentick.spice`, wires them as the diagram shows and carries the wire estimates between
blocks. The estimating rule is in `doc/parasitics.rst`. The control logic is SystemVerilog in `rtl/`
(`doc/control_logic.rst`), and the event-driven loop model in `model/` runs it through Verilator.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | builds the bench driver and runs the lock run at tt, printing its figures and writing `doc/lock_transient.png` |
| `make check` | builds everything, runs the C++ unit tests and the crossing report's test, then `signoff run signoff/lentick.toml` |

`make check` is the test command, and `.ci/run` installs the compiler and calls it. Further targets record curves
and long runs, outside CI: `make lock-full` (the whole transistor loop at tt from the lock bench's start, until the
lock definition holds or 200 reference cycles pass; about 8 CPU minutes when it locks near cycle 20), `make tuning`
(tuning curves of every band at three corners), `make crossings` (each block's shortest bench and the ripple
bench at the four crossings of process, supply, temperature and passives that the sign-off corners leave out,
written to `doc/crossings.rst`; `CROSSING_JOBS` runs at a time), `make locking-range` (the CML divider's locking range against the
analysis), `make model` and `make logic` (the loop model and the logic bench on the committed cases), `make
model-case` (the model's tt parameter cases at 25, -40 and 125 C from three model bench runs at tt, and the two cases derived from the 25 C one). The plotting targets
(`lock`, `lock-full`, `tuning`, `locking-range`) also need gnuplot with its pngcairo terminal (Debian's
`gnuplot-nox`); `make check` does not.

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Verilator and Icarus Verilog
(for the loop model and the logic bench) and the sky130A PDK under
`$PDK_ROOT`. `signoff run` holds every figure to the specification's limits in `signoff/lentick.limits.toml`, a
locked copy. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the loop top level |
| `benches/` | ngspice testbench templates, the logic bench's script, and the settle run's fitted oscillator under `benches/behavioural/` |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `model/` | the event-driven loop model around the Verilated logic, and the logic bench's cases |
| `src/measure/` | measurement of crossings, frequency, band overlap, phase error, lock and power |
| `src/loop/` | the loop equations, the gain trim, the band guard, the centred band choice and the temperature drift cases |
| `src/bench/` | the bench driver that `signoff` runs for each bench and corner |
| `src/locking_range/` | the CML divider's locking-range analysis and sweep |
| `tests/` | unit tests, the RTL's Icarus tests in `tests/rtl/`, planted faults in `tests/faults/`, and inputs in `tests/cases/` |
| `doc/` | design notes, the design review, failure notes and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the crossing corners as a configuration that includes the sign-off one, and the scripts of `make crossings` |
