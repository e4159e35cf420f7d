# Lentick

Lentick is the per-tile clock PLL of a many-tile accelerator in SKY130 at 1.8 V. It multiplies a shared 50 MHz
reference to a tile clock of 300 to 600 MHz in 50 MHz steps. A three-stage ring on a regulated supply runs at
twice the tile clock, an injection-locked CML divide-by-2 driven into its tails halves it, and a TSPC divider
brings the tile clock back to the reference. Every analog block is a hand-written SPICE subcircuit on the
sky130A PDK in `cells/`, simulated in ngspice with junction areas and estimated wire loads.

```
ref 50 MHz -> PFD -up/dn-> pump -> filter -vctrl-> regulator -vreg-> ring (3 stages) -> ring buffers
               ^                   ^ presets                          ^ band[2:0]         | clk/clkb
               |                   | icp[4:0]                                             v
               |                                                          CML /2 (tail injection)
               |                                                                          | I, Q
               +---- fb <- TSPC /N (6..12) <- tile clock <- CML-to-CMOS <-----------------+
                                                   |
                                                   +-> output buffer (gated) -> 200 fF
```

## Results

The figures below come from one `signoff run signoff/lentick.toml` (the CI run of revision 3c05b07, whose circuits and benches this revision keeps, in a fresh clone),
and every one is from the schematic with estimated parasitics.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| ring_low (`vco.fmin_mhz`) | at most 600 MHz | 194.7 | 181.2 | 237.0 |
| ring_high (`vco.fmax_mhz`) | at least 1200 MHz | 1715.8 | 1330.3 | 2167.6 |
| band_overlap (`vco.overlap_pct`) | at least 10% | 97.0 | 95.6 | 97.9 |
| cml_low (`cml.fin_lo_mhz`) | at most 540 MHz | 250 (end of sweep) | 250 (end of sweep) | 250 (end of sweep) |
| cml_high (`cml.fin_hi_mhz`) | at least 1320 MHz | 1851.8 | 1521.0 | 2500 (end of sweep) |
| preset_settling (`preset.settle_ns`, the project's own row) | at most 200 ns | 76.0 | 106.1 | 63.6 |
| lock_typical (`lock.locked`) | 1 at tt | 0 (open) | | |
| lock_corners (`lock.locked`) | 1 | 0 (open) | 0 (open) | 0 (open) |
| phase_error_lock (`lock.spe_ps`) | within 100 ps | 1728.7 (open) | 640.4 (open) | -632.2 (open) |
| power (`lock.power_mw`) | at most 14 mW at tt | 5.56 | 5.72 (not judged) | 5.77 (not judged) |

The lock run took 1511, 1487 and 1560 s of CPU at tt, slow and fast, calibration included, against the 20-minute
budget and the 30-minute limit.

The cml figures are the last frequency that still divided in a geometric walk with two bisection steps, so the
true edges lie a little further out. The lock run is 30 reference cycles long so that it fits its 30-minute limit,
and the loop has not settled by its end, which is why the lock rows are open.

Every figure above comes from the schematic (no block is drawn yet) and names the run that made it. Rows that
are not met or whose bench is not built yet are listed with their reasons in `signoff/pending`, which CI prints.

## Blocks

| cell | ports | function |
|---|---|---|
| `bias` | vdd vss en nbias pbias | beta-multiplier bias with start-up, 10 uA mirror references |
| `pfd` | vdd vss ref fb up upb dn dnb | tri-state PFD of two kit flip-flops with a delayed reset |
| `pump` | vdd vss up upb dn dnb en icp4..icp0 nbias vctrl | current-steering pump, Icp = code x 2.5 uA, unit set by vdd over a resistor matched to the filter's |
| `filter` | vdd vss vctrl preset1 preset0 | R = 8 kohm, C1 = 55 pF, C2 = 0.95 pF with parasitics, buffered presets Vlo, Vmid, Vhi |
| `regulator` | vdd vss en vctrl pbias vreg | OTA and PMOS pass device, vreg follows vctrl |
| `ring` | vreg vss b0..b5 clk clkb | three pseudo-differential stages and their buffers (`ring_buffer`) |
| `bands` | vreg vss node band2..band0 | 3-bit switched MIM bank, one a ring node |
| `cml_div2` | vdd vss clk clkb ip in qp qn nbias | injection-locked CML divide-by-2 |
| `cml2cmos` | vdd vss inp inn out nbias | CML-to-CMOS converter, two (Q is a matched load) |
| `tspc_div` | vdd vss clk n3..n0 fb | TSPC divider by 6 to 12 |
| `outbuf` | vdd vss clk en out | glitch-free gated output buffer into 200 fF |

The loop top level, `cells/lentick.spice`, wires them as the diagram shows and carries the wire estimates between
blocks. The estimating rule is in `doc/parasitics.rst`. The control logic is not built yet, and its rules are in
`doc/control_logic.rst`.

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | builds the bench driver and runs the lock run at tt, printing its figures and writing `doc/lock_transient.png` |
| `make check` | builds everything, runs the C++ unit tests, then `signoff run signoff/lentick.toml` |

`make check` is the test command, and `.ci/run` installs the compiler and calls it. Further targets record curves:
`make tuning` (tuning curves of every band at three corners), `make locking-range` (the CML divider's locking
range against the analysis) and `make swap` (the lock run with behavioural stand-ins replaced block by block).

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the sky130A PDK under
`$PDK_ROOT`. `signoff run` holds every figure to the specification's limits in `signoff/lentick.limits.toml`, a
locked copy. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the loop top level |
| `benches/` | ngspice testbench templates, and behavioural stand-ins under `benches/behavioural/` |
| `src/measure/` | measurement of crossings, frequency, band overlap, phase error, lock and power |
| `src/loop/` | the loop equations and the gain trim |
| `src/bench/` | the bench driver that `signoff` runs for each bench and corner |
| `src/locking_range/` | the CML divider's locking-range analysis and sweep |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `doc/` | design notes, the design review, failure notes and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
