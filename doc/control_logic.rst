Control logic
=============

The control logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``lentick_ctrl`` at the
top. It runs on the reference clock. Only the feedback counter counts in the feedback domain, and its window is
opened and closed by synchronised requests while its count returns by a handshake. The loop model runs the same
RTL through Verilator, and the reset test runs it in Icarus.

Ports
-----

============ ===== ===== ===================================================================================
port         dir   width function
============ ===== ===== ===================================================================================
ref_clk      in    1     reference clock, 50 MHz
rst_n        in    1     asynchronous reset, active low
fb           in    1     feedback divider output, the feedback counter's clock
late         in    1     quiet-phase detector flag, sampled on the falling edge of ref_clk
reg_write    in    1     register write strobe
reg_addr     in    2     register address
reg_wdata    in    8     write data
reg_rdata    out   8     read data, combinational on reg_addr
bias_en      out   1     bias and regulator enable
pump_en      out   1     charge pump enable
out_en       out   1     tile clock gate
preset       out   2     filter preset: 00 release, 01 Vlo, 10 Vmid, 11 Vhi
band         out   3     band code, 0 is the fastest band
icp          out   5     pump code, Icp = code x 2.5 uA
ratio        out   4     TSPC ratio, 6 during every count, launched on the falling edge of ref_clk
locked       out   1     lock status
cal_fail     out   1     calibration failure
refused      out   1     the last ratio write lay outside 6 to 12
busy         out   1     a calibration, search, hop or step is in progress
============ ===== ===== ===================================================================================

Registers
---------

==== ============================================= ===========================================================
addr write                                         read
==== ============================================= ===========================================================
0    bit 0 enable, bit 1 band override enable,     the control bits
     bit 2 icp override enable
1    target ratio, 6 to 12                         target ratio
2    band override (bits 2:0)                      status: bias_en, pump_en, out_en, busy, refused, cal_fail,
                                                   locked (bits 6 to 0)
3    icp override (bits 4:0)                       band (bits 7:5) and icp (bits 4:0) as driven
==== ============================================= ===========================================================

A ratio write outside 6 to 12 sets ``refused`` and changes nothing, so a locked loop stays locked; the next legal
write clears it. Reset leaves the target at 6, every enable and override off, ``preset`` at Vmid and ``ratio`` at
6. While ``out_en`` is high a band override does not move the band pin; the change is made as a gated hop.

Sequences
---------

Setting the enable bit turns on the bias and regulator with the filter at Vmid and waits 800 reference cycles for
``vfix``. The band table then counts every band at Vmid and at its gain point for 64 cycles each, Vlo for a band
whose Vmid count is above 99 (a ring above about 930 MHz) and Vhi for the others. The search probes the three band bits
for 32 cycles each at Vmid, keeping a bit when the band still reaches the target, and then counts the band it found
at Vmid and at its gain point, code 000 included. Those two counts replace the band's table entry. The band taken
is then the one of the table whose predicted ``vctrl`` for the target lies nearest Vmid among those that the guard
accepts, and its entry sets the gain trim. A target that no band holds sets ``cal_fail``.

The slowest band that reaches the target at Vmid always locks between the guard's lower edge and Vmid, and the
next slower band locks above Vmid, so the centred choice takes one of the two. At tt a 1200 MHz ring searches to
band 0, which would lock at 0.750 V, and takes band 1 at 1.04 V.

After the trim the filter is held at Vmid for 10 cycles and released with the pump on and the ratio launched.
``out_en`` follows 16 consecutive quiet cycles. No quiet phase within 400 cycles of release sets ``cal_fail``,
parks the filter at Vmid and keeps the clock gated. Lock is declared after 4 count windows of 32 cycles with
exactly the expected count and no late pulse. Two missed windows or two late pulses after lock, or no lock within
1024 cycles of release, gate the clock and start a new search.

A new ratio while locked is reached one 50 MHz step at a time. A step that the band's guard accepts changes the
ratio and the trim with the clock running. A step that leaves the guard is a hop: the clock is gated for one cycle,
the band of the table that the guard accepts nearest Vmid on the side of the new ratio (a faster band for a higher
ratio) and the new ratio are loaded with the pump still running and ``vctrl`` where it was, the trim is
recomputed, and the clock is ungated after the quiet phase. A larger change towards a target outside the guard
searches again with the clock gated. A step or hop with no quiet phase within 400 cycles counts as a loss of lock.

A hop does not preset ``vctrl``. Adjacent bands are about as far apart in frequency as two neighbouring ratios, so
the next band at the old ``vctrl`` starts within about 10 % of the new target, where a preset to Vmid started up to
26 % away and left the slow corner's hops settling in 3.1 to 3.4 us (see the design note on step settling).

Fixed numbers
-------------

=============================== ===============================================================================
item                            value
=============================== ===============================================================================
vfix wait after bias_en         800 reference cycles
preset settle before a count    10 cycles (2 cycles after a band change under a held preset)
search probe                    32 cycles at Vmid, reach test 3 C32 >= 16 N
table and gain counts           64 cycles, ratio 6
quiet phase                     16 cycles with ``late`` low
quiet time-out                  400 cycles
lock window                     32 cycles, exact count 32, lock after 4 windows
gain point split                Vlo when the Vmid count is above 99, Vhi otherwise
guard                           T (1 + lambda) - Cmid <= S and Cmid - T (1 - lambda) <= S, with T = 32 N / 3,
                                S = abs(Cgain - Cmid) and lambda = 2/25 (``DRIFT_NUMERATOR`` and
                                ``DRIFT_DENOMINATOR``), computed as 864 N <= 75 (S + Cmid) and
                                75 Cmid <= 75 S + 736 N
centred choice                  least abs(32 N - 3 Cmid) / S among the accepted bands, compared crosswise, the
                                lower code on a tie, one band a cycle
gain trim                       code = round(59.4 N / abs(Cmid - Cgain)), limited to 1 to 31
=============================== ===============================================================================

The ring is close to linear in ``vctrl`` over the window, so the trim, the guard and the centred choice take the
straight line through the band's two counts (see the trim transfer, which also derives the guard). Its gain
K = (Fmid - Fgain) / 0.3 V is the same at every ratio in the band, so the code grows with N. The trim constant 59.4 is 2 G x 0.3 V / (600 MHz / 64 x 2.5 uA) with
G from the loop equations, and because the ladder and the pump unit both scale with ``vdd``, the supply cancels.
The code is found one bit a cycle as the largest c with 5 D (2 c - 1) <= 594 N, which is exact rounding. The
count request leaves on the falling reference edge, because in lock the feedback edges sit on the rising ones.
Each count window costs about 9 cycles of handshake, so a probe takes 41 cycles against the plan's 36.

Tests
-----

``tests/rtl/reset_test.sh`` runs 30000 reference cycles from reset in Icarus with seeded random inputs and counts
the cycles with any unknown output (``logic.reset_unknowns``). ``tests/rtl/synth_check.sh`` synthesises the logic
in Yosys and fails on an inferred latch. ``tests/rtl/trim_test.sh`` compares the trim code with its formula for
every ratio and every count difference up to 300, the guard with its two edges in real numbers, and the table's
centred find with a reference over 200 seeded tables, every ratio and every direction, with repeated entries for
the ties. ``tests/rtl/sequence_test.sh`` runs a start-up, a search ending in band 000, steps, a hop, a change of
three ratios inside the guard with the clock running, a search after loss of lock, a full-range search and the
failure cases against a crude ring. ``make test`` runs all four, and fails when one fails or when Icarus or Yosys
is missing. The reset test runs again inside the logic bench, where the loop model runs the self-checking cases
(``logic.failures``, ``logic.unreachable_flagged``) and its count is judged.

Design rules
------------

Clock gating around presets and band changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tile clock must be gated before any preset is applied or any band is changed, and ungated only after the
quiet phase (16 consecutive reference cycles with no up or down pulse wider than the detector's threshold). A
preset drives vctrl to a fixed voltage in a band chosen for another frequency, so the ring can run well above the
old and the new target while the filter settles, and a hop puts the old ``vctrl`` on a band that runs up to about
10 % off the new target. Only steps that the band's guard accepts may run with the clock on. The logic bench must
check that the ungated clock never runs in a preset state.

Temperature margin of the band table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band table and the guard are taken at one temperature, but the die can move from -40 to 125 C after
calibration. The guard must be derived from the ring's drift between the extremes, so that a ratio accepted at one
extreme still locks inside 0.70 to 1.30 V at the other, also where a later step or hop relies on the table counted
at the first. The model must cover calibration at one extreme and operation at the other.

The guard's edges sit inside the window by the shift of the lock point that a ring faster or slower by a factor
1 + lambda at a fixed ``vctrl`` causes, and the centred choice keeps every lock point as far from both edges as the
bands allow. lambda is 2/25, for a ring whose frequency at a fixed ``vctrl`` moves by at most 8 % between -40 and
125 C. The logic does not refresh its table after calibration, so a later step or hop relies on counts taken at
the other temperature, which the guard covers. The drift bench checks the rule on the schematic's bands, and the
logic bench runs calibration at each extreme with the bands moved to the other while locked, then steps through
every ratio (see the loop model). The ring of this revision drifts 14 to 22 % (see the design note on temperature
drift), more than lambda allows.

Ratio changes
~~~~~~~~~~~~~

All four ratio bits must reach the TSPC divider together, from one register launched half a reference period
after the divider's load edge, so that no bit changes while the divider loads its next ratio. A skewed 0111 to
1000 change can otherwise load 1111 and stretch one feedback cycle to 15 tile clocks. A transistor bench must
step the ratio from 7 to 8 and back at every corner.

Quiet-phase and late-pulse detection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ungating and lock detection must use a transistor detector of the difference between the up and down pulses,
not the raw pulse widths. In lock both pulses last for the PFD's reset delay, which is longer than 0.5 ns at the
slow corner, so a test of the raw widths would never see a quiet phase. The detector's threshold must be measured
at every corner, used by the model, and the detector must be part of the lock run.

Start-up wait for the regulator's fixed point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``vreg`` sits halfway between ``vctrl`` and ``vfix`` (see the oscillator transfer), and ``vfix`` comes from the
bias current through a 390 kOhm and 4 pF filter, a time constant of about 1.6 us; the bias copy that feeds it has
a filter of the same kind. A band count taken while ``vfix`` still moves reads a ring that is not the one the loop
will run, so the start-up sequencer must wait at least ten time constants, 16 us or 800 reference cycles, after
the bias is enabled before the first band count. The figure is from the cell's element values, not from a run;
the logic bench must hold the wait as a count of reference cycles.
