# Lentick

Lentick is the per-tile clock PLL of a many-tile accelerator in SKY130 at 1.8 V. It multiplies a shared 50 MHz
reference to a tile clock of 300 to 600 MHz in 50 MHz steps. A three-stage ring on a regulated supply runs at
twice the tile clock, an injection-locked CML divide-by-2 driven into its tails halves it, and a TSPC divider
brings the tile clock back to the reference. Every analog block is a hand-written SPICE subcircuit on the
sky130A PDK in `cells/`, simulated in ngspice with junction areas and wire loads from a rule fitted to the drawn
cells (`doc/parasitics.rst`).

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

Every figure below is from the schematic with estimated wire loads, with `ring_buffer`, `cml_div2` and `cml2cmos`
simulated from their extracted layout, or from the loop model on block measurements of those netlists, and each names
its run. Unless a line says otherwise they come from one `bash .ci/run` of revision cce39a2 in a clean clone beside
the project with an empty HOME (2026-12-25, from 10:58 UTC), which ended in SIGNOFF PASS for `signoff/cml_div2.toml`
and SIGNOFF OPEN for `signoff/lentick.toml`, with the four planted faults caught. The CPU time of every bench and
fault is in `doc/cpu_tally.rst`; this run shared the machine with other work, so its CPU times are high. A later CI
run of revision 15eee37, alone on the machine (12:28 to 13:09 UTC, 2,437 s and 11,151 CPU s), gave the same figures
and verdicts. The jitter
and the spur are estimates of the model bench (`doc/phase_noise.rst`).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| ring_low (`vco.fmin_mhz`) | at most 600 MHz | 390.7 | 321.4 | 487.1 |
| ring_high (`vco.fmax_mhz`) | at least 1200 MHz | 1736.6 | 1396.2 | 2113.8 |
| ring_high_margin (`vco.fmax_mhz`, the project's own row, the divider's upper edge) | at least 1320 MHz | 1736.6 | 1396.2 | 2113.8 |
| band_overlap (`vco.overlap_pct`) | at least 10% | 64.3 | 54.0 | 71.7 |
| ring_gain (`vco.gain_max_per_v`, the project's own row) | at most 2.0 /V | 1.16 | 1.06 | 1.30 |
| supply_ripple (`ripple.shift_pct`) | at most 0.2% | 0.107 | 0.108 | 0.118 |
| regulator_noise (`agree.noise_vreg_uv`, the project's own row) | at most 70 uV from 1 to 25 MHz | 52.1 | 67.3 | 42.0 |
| cml_low (`cml.fin_lo_mhz`, both configurations) | at most 540 MHz | 250 (end of sweep) | 250 (end of sweep) | 250 (end of sweep) |
| cml_high (`cml.fin_hi_mhz`, both configurations) | at least 1320 MHz | 2096.7 | 1521.0 | 2500 (end of sweep) |
| buffer_duty (`cml.buffer_duty_pct`, `signoff/cml_div2.toml`, the project's own row) | 45 to 55% at 1320 MHz | 51.3 | 47.5 | 53.3 |
| preset_settling (`preset.settle_ns`, the project's own row) | at most 200 ns | 75.7 | 85.7 | 59.0 |
| divider_ratio (`divider.ratio_errors`, the project's own row) | at most 0 | 0 | 0 | 0 |
| ratio_step (`ratio.step_errors`, the project's own row) | at most 0 | 0 | 0 | 0 |
| detector_threshold_low (`model.detector_min_ps`, the project's own row) | at least 150 ps | 288.3 | 360.9 | 218.6 |
| detector_threshold_high (`model.detector_max_ps`, the project's own row) | at most 450 ps | 289.9 | 365.7 | 218.9 |
| lock_typical (`lock.locked`) | 1 at tt | 1 |  |  |
| lock_corners (`lock.locked`) | 1 | 1 | 1 | 1 |
| phase_error_lock (`lock.spe_ps`, settle run) | within 100 ps | 17.09 | 0.12 | 18.49 |
| phase_error_pump (`pump.spe_ps`, 20 mismatch samples at tt, code 14) | within 100 ps, every sample | -86.8 to 67.7 |  |  |
| model_agreement (`agree.step_error_pct`, transistor loop against the model) | at most 20% | 3.05 | 6.88 | 3.63 |
| power (`lock.power_mw`, hold run) | at most 14 mW at tt | 13.15 | 12.46 (not judged) | 13.74 (not judged) |
| bandwidth_low (`model.bw_min_mhz`, model) | at least 2.25 MHz | 2.66 | 2.66 | 2.67 |
| bandwidth_high (`model.bw_max_mhz`, model) | at most 3.75 MHz | 3.13 | 3.19 | 3.15 |
| phase_margin (`model.pm_min_deg`, model) | at least 55 deg | 59.4 | 58.6 | 58.5 |
| step_settling (`model.step_settle_us`, model) | at most 3 us | 2.18 | 2.62 | 1.76 |
| range_settling (`model.range_settle_us`, model) | at most 10 us | 8.14 | 8.76 | 7.86 |
| divider_bound (`model.cml_excursions`, model) | at most 0 | 0 | 0 | 0 |
| trim_code_floor (`model.trim_code_min`, model, the project's own row) | at least 14 | 17 | 23 | 15 |
| logic_bench (`logic.failures`, model and RTL) | at most 0 | 0 |  |  |
| calibration_failure (`logic.unreachable_flagged`) | at least 1 | 2 |  |  |
| reset_unknowns (`logic.reset_unknowns`, Icarus) | at most 0 | 0 |  |  |
| ring_drift (`drift.ring_drift_pct`, the project's own row, pending) | at most 8% | 20.5 | 21.2 | 23.4 |
| temperature_drift (`drift.margin_min_mv`, the project's own row, pending) | at least 0 mV | -157.2 | -11.8 | -89.8 |
| temperature_cases (`logic.temperature_failures`, model and RTL, the project's own row, pending) | at most 0 | 1 |  |  |
| jitter (`model.jitter_ps`, 10 kHz to 25 MHz at 600 MHz out, an estimate from .noise and the ISF through the model) | at most 12 ps rms | 4.26 | 4.82 | 3.75 |
| reference_spur (`model.spur_dbc`, stretch, bound at a 100 ps static offset, model on the bench's spur runs) | at most -35 dBc | -39.5 | -42.5 | -38.4 |
| route_violations, setup_slow, hold_slow, setup_fast, hold_fast (`flow.*`) | 0, and no negative slack | not built (pending) | | |

The logic bench and the reset test have no corner: they run the Verilated and Icarus RTL around the model on the
committed tt parameter cases at 25, -40 and 125 C (`tests/cases/model/`, from `make model-case` on revision
c688f44, whose circuits are those of 74e119c; the files say "c688f44-modified" because the other records' outputs
were not yet committed). The ring still drifts by 21 to 25 % between -40 and 125 C at a fixed `vctrl` over the swept span, against
the 8 % that the guard allows, after three recorded attempts (`doc/notes/temperature-drift.rst` and the notes it
names), so `ring_drift`, `temperature_drift` and `temperature_cases` are on the pending list with these figures.
Calibrated hot and run cold every accepted case stays in the window; calibrated cold and run hot, bands that the
guard accepts near the top of the window leave it, and one of the logic bench's two temperature cases fails there
during a gated hop on the stale table.

Figures that no row judges, from the same run:

| figure | what it is | tt | slow | fast |
|---|---|---|---|---|
| `vco.probe_min_mhz`, `vco.probe_max_mhz` | lowest and highest calibration probe, against the cml edges above | 529 to 1407 | 399 to 1122 | 686 to 1757 |
| `vco.gain_min_per_v` | lowest gain over frequency over the swept span | 0.62 | 0.54 | 0.66 |
| `vco.trim_chord_error_pct` | worst straight chord of two trim counts against the local gain inside the guard | 3.48 | 6.87 | 3.47 |
| `vco.guard_margin_mv` | smallest margin inside the guard of the best band, over ring targets from 600 to 1200 MHz in 1 MHz steps | 89.1 | 26.2 | 58.2 |
| `cml.tile_duty_pct` | duty cycle of the converted tile clocks at 1200 MHz in, the worse of I and Q on both buffer supplies (both configurations) | 51.5 | 50.6 | 52.9 |
| `ripple.rejection_db` | the regulator's rejection of the 1 MHz ripple at the judged point | 34.0 | 32.8 | 34.7 |
| `lock.trim_error_pct` | the trim's K against the local gain at the settled `vctrl` (two ring runs 20 mV apart) | -1.40 | 3.81 | -1.31 |
| `lock.settle_drift_ps` | settle run: change of the ten-cycle mean over the twenty cycles before (limit 2 ps) | 0.49 | 0.70 | 1.01 |
| `lock.hold_epsilon_pct` | transistor ring against the stand-in at the settled `vctrl` | -0.028 | -0.028 | -0.020 |
| `lock.hold_charge_fc`, `lock.hold_expected_fc`, `lock.hold_nominal_fc`, `lock.hold_filter_fc` | hold run: net charge out of the pump's switches in the first cycle after the 200 ps move, the pump's up current at its code and the settled `vctrl` x 200 ps (judged within 30 %, `doc/notes/lock-hold-charge.rst`), code x 2.5 uA x 200 ps (not judged), and the part that has passed the filter's R and C2 by the cycle's end | 13.89 of 11.78 (12.00; 11.95) | 13.46 of 11.35 (14.50; 10.89) | 14.54 of 12.29 (10.00; 13.08) |
| `lock.hold_count_errors` | hold run: cycles without one feedback edge or without N tile-clock cycles | 0 | 0 | 0 |
| `lock.hold_late_cycles` | hold run: cycles in which the quiet-phase detector flags, taken on the falling reference edge (at fast the first cycle's offset after the move exceeds the 219 ps threshold) | 0 | 0 | 1 |
| `model.closed_loop_3db_max_mhz` | highest closed-loop -3 dB frequency over the same operating points | 5.90 | 6.24 | 5.85 |
| `model.filter_c1_pf` | C1 as the model bench reads it from the admittance of `vctrl` | 45.0 | 50.4 | 39.9 |
| `drift.warming_margin_mv`, `drift.cooling_margin_mv` | calibrated at -40 C and run at 125 C, and the reverse (the worse is temperature_drift) | -157.2, 101.6 | -11.8, 123.8 | -89.8, 101.3 |
| `drift.outside`, `drift.cases` | band and ratio cases locked outside the window at the other extreme, of those accepted | 3 of 34 | 2 of 26 | 5 of 36 |
| `pump.spe_low_ps`, `_mid_ps`, `_high_ps` | zero-charge offset at Vlo, Vmid and Vhi over the 20 samples at code 14 (the worst of the three is the row) | -86.8 to 42.0, -49.2 to 67.7, -70.9 to 62.0 |  |  |
| `agree.epsilon_pct`, `agree.residual_pct` | transistor ring against its fit at the start (from the latency run's first 30 ns), and what is left after the start is moved | -0.014, -0.011 | -0.018, -0.006 | -0.013, -0.036 |
| `agree.step_error_cycle` | the cycle after the step at which the two phase sequences differ most | 5 | 11 | 4 |
| `ratio.steps`, `ratio.phase_min_pct` to `_max_pct` | ratio steps and the spread of their launch against the feedback cycle | 26, 7.6 to 95.1 | 26, 7.7 to 95.8 | 26, 7.5 to 94.6 |
| `model.jitter_*_ps` | each source's own jitter: ring / regulator / pump / filter resistor / bias (`_pct`: its share of the jitter power) | 0.79 / 2.75 / 2.55 / 1.21 / 1.41 | 0.96 / 2.87 / 3.36 / 1.25 / 1.10 | 0.73 / 2.57 / 1.89 / 1.10 / 1.47 |
| `model.spur_nominal_dbc`, `model.spur_nominal_offset_ps` | spur at the pump's own static offset at the lock code | -57.6 at 9.3 ps | -69.9 at 7.0 ps | -58.3 at 8.2 ps |
| `model.lock_band`, `model.lock_code`, `model.lock_vctrl_v` | the model's lock point at N = 12, at which the jitter and spur runs are made | 1, 23, 1.052 | 0, 29, 1.048 | 2, 20, 1.009 |
| `model.isf_rms_ps_per_fc`, `model.isf_mean_ps_per_fc` | the ring's impulse sensitivity at `b0`, rms and mean over the cycle | 0.250, -0.046 | 0.284, -0.023 | 0.237, -0.015 |
| CPU seconds, lock bench | calibration / settle (fit, operating point, latency and settle runs) / trim / epsilon run / hold (pre-run, hold run and pump sweep) / whole bench | 102 / 222 / 30 / 37 / 388 / 779 | 97 / 193 / 32 / 36 / 324 / 683 | 105 / 251 / 36 / 55 / 403 / 849 |
| CPU seconds, other benches | agree / model / drift / vco / ripple / ratio / divider / cml | 600 / 686 / 333 / 355 / 216 / 350 / 304 / 233 | 544 / 668 / 308 / 399 / 182 / 305 / 264 / 216 | 690 / 733 / 362 / 524 / 245 / 356 / 274 / 221 |
| CPU seconds, model bench's jitter and spur runs | lock-code pfd and pump / spur / ISF / noise | 8 / 29 / 227 / 4 | 7 / 29 / 221 / 4 | 9 / 36 / 242 / 6 |

Every bench stays within its time-out in `signoff/lentick.toml`. The plan's budget of 5 minutes a corner for the
benches other than lock, agree and model is exceeded in this run, which shared the machine, by the vco bench (up to
8.7 minutes of processor time at fast), the drift and ratio benches (up to 6.0 minutes) and the divider bench (5.1
minutes at tt); in the quieter CI run of ac5d624 only the vco bench did (5.4 minutes at fast). The pump bench runs every sample at code 14, the lowest
code that the trim may set (`trim_code_floor`), because the pump's offset behaves as a fixed charge a cycle and the
static phase error falls as the code rises (`doc/notes/pump-bench-run-time.rst`).

Which run makes each lock figure: `lock.spe_ps`, `lock.settle_drift_ps` and the lock definition's part of
`lock.locked` come from the settle run (bias, PFD, pump, filter and regulator as transistors; ring, bands,
buffers and dividers as stand-ins fitted in the same bench, 170 reference cycles, judged over the last ten).
`lock.power_mw`, `lock.hold_charge_fc`, `lock.hold_count_errors`, `lock.hold_late_cycles` and the count-and-sign
part of `lock.locked` come from the hold run (the whole transistor loop with the quiet-phase detector, ten
reference cycles from the settle run's end state). `lock.hold_epsilon_pct` comes from the epsilon run,
`lock.hold_expected_fc` from a DC sweep of the pump at its code and the settled `vctrl`, and `lock.trim_error_pct`
from two ring runs at the settled `vctrl`. At tt the calibration takes band 1 with code
23 for N = 12 and starts the runs at 1.056 V.

The records outside CI all come from revision 74e119c, run side by side on 2026-12-25: `make tuning` (every band's
tuning curve at three corners, `doc/tuning.png`, schematic with the drawn cells extracted), `make cml-table`, `make
lock` (`doc/lock_transient.png`, drawn by `doc/lock_transient.gp` from `build/lock-tt/spec/lock/tt`: locked at tt,
17.1 ps, 13.15 mW), `make lock-full`, `make locking-range` (`doc/locking_range.rst`), `make crossings`
(`doc/crossings.rst`) and `make layout-png`. Each plot's title names the revision. `make crossings` marked the
revision "with uncommitted changes", which were the other records' outputs written while it ran. Their CPU times
are higher than alone, because the seven targets shared the machine's eight cores.

The whole transistor loop (`make lock-full`, tt, run `build/lock-full/run`, schematic with the drawn cells
extracted), calibrated into band 1 with code 24 and started at 1.052 V with a 1 ns reference lead, met the lock
definition after 40 reference cycles (mean offset -33.6 ps and worst 41.4 ps over the last ten, tile clock -83.1
ppm) in 1172.5 CPU seconds, and stopped there, as the target does. The offset was still moving towards zero then, so
the figure is the first check that met the definition and not a settled offset. The plot is `doc/lock_full.png`.

The cml figures are the last frequency that still divided in a geometric walk with two bisection steps, so the
true edges lie a little further out. The calibration probes lie inside the divider's measured edges at every
corner. Every block's shortest bench and the ripple bench at the four crossings of process, supply, temperature and
passives are recorded in `doc/crossings.rst` (`make crossings`).

The agree bench starts the whole transistor loop in lock at N = 12 from the calibration's start voltage, moved by
one epsilon run, steps the reference 500 ps early and follows 12 cycles. The model runs the same step on the band,
pump, PFD, regulator, filter and divider figures that the bench measures at that corner, from the transistor loop's
filter state. The two phase sequences at tt, in ps relative to the cycle before the step, are 543.5, 408.6, 290.4, 206.3, 149.7, 113.6, 90.8, 77.0, 68.8, 64.2, 61.9, 61.1
(transistors) and 548.7, 417.1, 300.5, 218.9, 164.6, 129.1, 106.3, 92.0, 83.4, 78.5, 76.0, 75.1 (model).

The jitter is estimated at the model's lock point of a 1200 MHz ring at N = 12 from `.noise` runs of the ring's
devices at twelve bias points of its cycle, of the regulator and of the pump at its lock code, and from the ring's
impulse sensitivity, measured with 20 charge kicks in one transient, each source taken through the loop model's
transfer (`doc/phase_noise.rst`). The regulator and the pump set it at every corner. The phase noise by source at
slow, the worst corner, is in `doc/phase_noise.png`, drawn by `doc/phase_noise.gp` from the model bench's slow run of
the CI run above (`build/signoff/lentick/spec/model/slow`).

![phase noise by source](doc/phase_noise.png)

Rows that are not met or whose bench is not built yet are listed with their reasons in `signoff/pending`, which
CI prints.

## Blocks

| cell | ports | function |
|---|---|---|
| `bias` | vdd vss en nbias pbias | beta-multiplier bias with start-up, 10 uA mirror references |
| `pfd` | vdd vss ref fb up upb dn dnb | tri-state PFD of two kit flip-flops with a delayed reset |
| `pump` | vdd vss up upb dn dnb en icp4..icp0 nbias vctrl | current-steering pump, Icp = code x 2.5 uA, unit set by vdd over a resistor matched to the filter's |
| `filter` | vdd vss vctrl preset1 preset0 | R = 8 kohm, C1 = 45 pF, C2 = 0.95 pF with parasitics, buffered presets Vlo, Vmid, Vhi |
| `regulator` | vdd vss en vctrl pbias vreg | folded-cascode OTA with two degenerated input pairs at about 0.5 mA a side on resistor-degenerated tail sinks, for low noise on vreg, and a 300 um lvt PMOS pass device, vreg = (vctrl + vfix) / 2, with vfix from the bias current blended from a flat branch and one that rises with temperature, 1.31 to 1.45 V over the corners and -40 to 125 C (`doc/oscillator_transfer.rst`) |
| `ring` | vreg vss b0..b5 | three pseudo-differential stages (lvt NMOS 13.5 um at 0.3 um, lvt PMOS 22.5 um at 0.35 um, weak cross-coupled pairs) |
| `ring_buffer` | vreg vss inp inn outp outn | two lvt inverter pairs from a complementary pair of ring nodes to rail-to-rail clocks; three sit beside the ring core, one driving the divider's `clk` and `clkb` and two driving MIM dummies loaded as the drawn divider's clock input |
| `bands` | vreg vss node band2..band0 | 3-bit switched MIM bank (plates 9.27, 6.59 and 4.64 um square), one a ring node |
| `cml_div2` | vdd vss clk clkb ip in qp qn nbias | injection-locked CML divide-by-2 |
| `cml2cmos` | vdd vss inp inn out nbias | CML-to-CMOS converter, two (Q is a matched load) |
| `tspc_div` | vdd vss clk n3..n0 fb | TSPC divider by 6 to 12 |
| `outbuf` | vdd vss clk en out | glitch-free gated output buffer into 200 fF |
| `pulse_detector` | vdd vss ref up dn late | quiet-phase detector: flags a reference cycle whose up and down pulses differ by more than its threshold; its flag is the loop top level's `late` output to the logic |

The loop top level, `cells/lentick.spice`, wires them as the diagram shows and carries the wire estimates between
blocks.

`ring_buffer`, `cml_div2` and `cml2cmos` are drawn, by the klayout.db scripts `layout/ring_buffer.py`,
`layout/cml_div2.py` and `layout/cml2cmos.py` on the device drawing of `layout/devices.py` (`make layout`, GDS under
`build/gds/` only). Every bench of `signoff/lentick.toml` simulates them from their extracted layout, and
`signoff/cml_div2.toml` holds their DRC in the kit's KLayout deck and Magic's rules, their LVS in Magic and netgen, and
the cml bench on the three extracted cells alone. In `signoff run signoff/cml_div2.toml` on revision c688f44, all three
passed DRC and LVS. `ring_buffer` covers 64.9 um2 with 16.2 fF of extracted wiring capacitance, `cml_div2` 2316.1 um2
with 178.7 fF and `cml2cmos` 246.7 um2 with 30.5 fF (signoff's `CELL.area_um2` and `CELL.wiring_fF`). The divider's
outputs are drawn to equal lengths, 14.50 fF on each of `ip` and `in` and 15.92 and 15.91 fF on `qp` and `qn`
(`signoff extract`). That configuration's cml bench drives the buffer from an ideal clock on the supply that the
loop configuration's ring needs for each frequency, and biases the tails from a copy of the bias block's `nbias`
diode fed the block's current at the corner, both read from the committed table `tests/cases/cml_table/`. `doc/layout.png`
shows the three cells side by side, drawn from the GDS by `layout/plot.py` (`make layout-png` at revision 74e119c).

![drawn cells](doc/layout.png) The estimating rule is in `doc/parasitics.rst`. The control logic is SystemVerilog in `rtl/`
(`doc/control_logic.rst`), and the event-driven loop model in `model/` runs it through Verilator.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | installs gnuplot when it is missing, builds the bench driver, draws the layout and runs the lock run at tt, printing its figures and writing `doc/lock_transient.png` |
| `make check` | builds everything, runs the C++ unit tests, the crossing report's test and the RTL's Icarus and Yosys tests, draws the layout, then `signoff run` on each configuration in `signoff/` (`cml_div2.toml`, then `lentick.toml`) |

`make check` is the test command, and `.ci/run` installs the compiler and calls it. Further targets record curves
and long runs, outside CI: `make lock-full` (the whole transistor loop at tt from the lock bench's start, until the
lock definition holds or 200 reference cycles pass; about 8 CPU minutes when it locks near cycle 20), `make tuning`
(tuning curves of every band at three corners), `make crossings` (each block's shortest bench and the ripple
bench at the four crossings of process, supply, temperature and passives that the sign-off corners leave out,
written to `doc/crossings.rst`; `CROSSING_JOBS` runs at a time), `make locking-range` (the CML divider's locking range against the
analysis), `make isf-check` (the impulse sensitivity's linearity in the kick and its shift to a second ring node at
tt, `doc/notes/isf-linearity.rst`), `make noise-check` (the jitter's noise runs alone at tt), `make model` and `make logic` (the loop model and the logic bench on the committed cases), `make
model-case` (the model's tt parameter cases at 25, -40 and 125 C from three model bench runs at tt, and the two cases derived from the 25 C one) and `make cml-table` (the ring's
reach of bands 0 and 7 and the bias block's `nbias` current at every corner from `make tuning`'s vco bench runs,
`tests/cases/cml_table/`, which the cml bench of `signoff/cml_div2.toml` reads as a fixed test input instead of
running the ring and the bias block; it is rerun whenever the ring, its buffer, the bands, the regulator or the bias
changes, and the committed table is from revision 74e119c). The plotting targets
(`lock`, `lock-full`, `tuning`, `locking-range`) install Debian's `gnuplot-nox` with apt-get before their runs start
when `gnuplot` is not on PATH. `make check` does not use gnuplot.

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Magic and netgen (run by
`signoff` for DRC, LVS and extraction), Verilator and Icarus Verilog (for the loop model and the logic bench), a
Python named by `$PYTHON_EXE` with the klayout module (for the layout scripts) and the sky130A PDK under
`$PDK_ROOT`. `signoff run` holds every figure to the specification's limits in `signoff/lentick.limits.toml`, a
locked copy. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the loop top level |
| `benches/` | ngspice testbench templates, the logic bench's script, and the settle run's fitted oscillator under `benches/behavioural/` |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `model/` | the loop equations (gain trim, band guard, centred band choice and temperature drift cases in `model/loop.hpp`), the event-driven loop model around the Verilated logic, and the logic bench's cases |
| `src/measure/` | measurement of crossings, frequency, band overlap, phase error, lock, power and integrated noise |
| `src/bench/` | the bench driver that `signoff` runs for each bench and corner |
| `src/locking_range/` | the CML divider's locking-range analysis and sweep, and the netlist reader that finds its probed devices |
| `tests/` | unit tests, the RTL's Icarus tests in `tests/rtl/`, planted faults in `tests/faults/`, and inputs in `tests/cases/` |
| `doc/` | design notes, the design review, failure notes and plots |
| `signoff/` | the sign-off configurations of the loop and of the drawn divider, their locked limits and the pending list |
| `layout/` | the klayout.db scripts of the drawn cells, their device drawing, and the layout picture's script |
| `crossings/` | the crossing corners as a configuration that includes the sign-off one, and the scripts of `make crossings` |
