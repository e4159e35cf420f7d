Locking range of the CML divider
================================

Design
------

``cml_div2`` is a master-slave pair of CML latches (``cml_div2_latch``). Each latch has a 12 um sense pair, an 8 um
regeneration pair and an 8 um injection pair that steers the latch's tail current between the two. The tail source
is a 110/1 um mirror of ``nbias``, which carries 0.55 mA when the bias block delivers its nominal 10 uA.

The loads are res_high_po resistors of 1.36 kohm (1 um wide, 3 um long) with a 200 fF MIM capacitor on each output.
The full tail current gives a single-ended swing of about 0.8 V. With the device, wiring and converter capacitance of
the extracted layout the output node carries 248.5 fF, and the load RC sets the self-oscillation frequency to 472.5
MHz at the output (945 MHz at the input) at tt. These figures come from the free-running run of ``make
locking-range`` at revision 74e119c (``build/locking-range/free_run``).

The ring buffers run on ``vreg`` (0.70 to 1.30 V), whose level at a given ring frequency depends on the band. Their
clocks are therefore coupled onto the injection-pair gates through 50 fF MIM capacitors, and the gates are biased
at about 1.2 V by a replica (a diode-connected NMOS over a resistor, fed from ``vdd``) through 60 kohm res_high_po
resistors. The tail source fixes the DC current, and the buffer swing only sets how completely the pair steers it.
At tt and 840 MHz the divider draws 1.15 mA with the buffer on 0.70 V and 1.19 mA with it on 1.30 V. Each clock pin
presents about 15 fF to the buffer.

Each injection device carries a current of the form I_D + I_inj cos(w_in t), so the injection ratio of the paper,
eta = I_inj/I_D, is the fundamental amplitude of its drain current over its DC. A 0.65 V sine at the clock pins
(the swing of a buffer on 1.30 V) switches the pair completely and gives eta of 1.26 to 1.31 across the sweep of
the extracted divider, close to the 4/pi of a square wave.

Minimum injection
-----------------

Equation (1) of "A Current-Mode-Logic-Based Frequency Divider with Ultra-Wideband and Octet Phases" (section 2)
gives the smallest injection ratio at which the divider stays locked:

.. math::

   \eta \ge \frac{3}{2}\,\frac{\left|\omega_{out}/\omega_{osc} - 1\right|}{\sqrt{1 + (\omega_{out}/\omega_{osc})^2}}

Here w_out is half the input frequency and w_osc = 1/(RC). R is the load resistor as the kit model gives it at the
operating point (1356 ohm at tt). C is the output node capacitance taken from the free-running frequency of the
transistor divider with the injection off, C = 1/(2 pi f_osc R), so it lumps the MIM capacitor with every parasitic
on the node.

The transistor sweep uses the template ``benches/locking_range.sp``. It drives the clock pins with complementary
sine waves through 1 kohm, with both converters and the wire loads between blocks in place. At each of 12 input
frequencies from 500 to 1450 MHz, the amplitude is bisected in 8 steps between 0 and 0.65 V. A run divides when,
over its last 20 output cycles, each output period spans exactly two input periods and the output rising edges hold
their phase to the input rising edges within 5% of an input period. Each run lasts 200 input cycles with 50 time
steps per input cycle. The ratio is read from the drain current of the master's track injection device over the
last 40 input cycles of the smallest run that divides.

Note that the latch's own switching modulates that current at twice the output frequency even with no injection, by
0.075 of its DC in the extracted divider. The measured points near 945 MHz therefore sit on this floor and not on the
model's zero.

Results
-------

.. image:: locking_range.png

.. list-table:: Smallest injection that divides (tt, extracted layout)
   :header-rows: 1

   * - input (MHz)
     - eta, equation (1)
     - eta, transistors
     - sine amplitude (mV)
   * - 500
     - 0.624
     - 0.330
     - 81
   * - 540
     - 0.558
     - 0.307
     - 74
   * - 920
     - 0.028
     - 0.090
     - 5.1
   * - 1320
     - 0.347
     - 0.270
     - 58
   * - 1450
     - 0.438
     - 0.375
     - 84

Away from the self-oscillation frequency the equation overstates the need, by 28 % at 1320 MHz and by a factor of 1.9
at 500 MHz. Below that frequency the latches most likely hold their state between clock edges as in a static divider.
Across 540 to 1320 MHz the divider needs at most eta = 0.31, which a full buffer swing exceeds about 4 times. The
full sweep is in ``doc/locking_range.csv``.

On the schematic with 238 fF loads and estimated wire loads (revision c886275), the self-oscillation frequency sat at
845 MHz at the input, the equation followed the transistors closely above it, and the divider needed up to eta = 0.41
at 1320 MHz. The extracted divider's self-oscillation lies near the middle of the 540 to 1320 MHz span, so both ends
of the span now need about the same injection (0.307 and 0.270).

Drawn divider
-------------

In the CI run of 4adb76b (extracted layout), the first drawn ``cml_div2`` carried 206.9 fF of extracted wiring
capacitance, against the 25.6 fF of the schematic's estimated wire loads (10.4 fF at the top level and 7.6 fF in
each latch), and ``cml2cmos`` 30.5 fF against 6.8 fF (signoff's ``CELL.wiring_fF``, extraction of capacitance only).
Each output carried about 20 fF of wiring against 2.8 fF, so the load capacitors were reduced from 238 to 200 fF
(note "Drawn CML divider below its top edge at slow", section "Fix").

The divider is now drawn with its slave latch turned about a supply rail shared with the master, so that the
outputs meet in a channel between them with equal runs, and with the load capacitors beside the tails (5.96 by
16.77 um). ``signoff run signoff/cml_div2.toml`` on revision c688f44 gives 178.7 fF of wiring in 2316.1 um2, and
``signoff extract`` of the same layout puts 14.50 fF on each of ``ip`` and ``in`` and 15.92 and 15.91 fF on ``qp``
and ``qn`` (the capacitors on each net, couplings included). Its cml bench on the
extracted cells reaches 2096.7, 1521.0 and 2500 MHz (the sweep's end) at tt, slow and fast, with the low edge at the
sweep's end of 250 MHz at every corner.

The figure, the table and the CSV above come from the extracted layout. The flat extracted netlist renumbers the
devices but keeps the schematic's net names, so the program finds the two devices that the testbench probes by their
nets in the netlist's ``cml_div2``. These are the ``sky130_fd_pr__nfet_01v8`` with its gate on ``gate`` between
``xmaster_sense`` and ``xmaster_tail``, and the ``sky130_fd_pr__res_high_po`` between ``vdd`` and ``ip``. They are
``x21`` and ``x9`` in the extracted netlist and ``xmaster.xmc1`` and ``xmaster.xrp`` in the schematic. The program
stops with an error if either is not found exactly once.

Reproduction
------------

The figure and the CSV come from the extracted layout of ``cml_div2`` and ``cml2cmos`` at tt. They were made by ``make
locking-range`` at revision 74e119c (runs in ``build/locking-range``), whose command is the first line of the CSV.
The target runs the program on the header and netlist that signoff writes for the vco bench, one ngspice run and one
thread at a time. The whole target took 1,123 CPU s beside the other records of that revision, against 894 CPU s
alone at 03b53a0, of which about 240 s went to the signoff step (extraction and the vco bench) and the rest to the
program's 109 ngspice runs. The program fails on a missing input,
an ngspice error, an unreadable waveform or a probe that it cannot find. ``gnuplot doc/locking_range.gp`` redraws the
figure from the CSV.
