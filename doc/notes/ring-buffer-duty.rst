Ring buffer duty cycle
======================

Failure
-------

The first run of the cml bench with the duty-cycle runs (``signoff sim signoff/lentick.toml cml --corner tt``,
``build/try/split-cml-tt``, revision 591e876 with the bench changes of ba72ebb, schematic buffer with the extracted
divider) gave the buffer's outputs a duty cycle of 56.80 % at 1320 MHz on the lowest buffer supply (1.154 V) and
55.60 % on the highest (1.341 V), against the 45 to 55 % of the drawn buffer's own row. The tile clock's duty was
51.5 %, because the divider's injection pair steers on the crossing of ``clk`` and ``clkb``, which both buffers skew
the same way.

Cause
-----

The first inverter's trip point sat well below half the supply. Its NMOS (1.5/0.15 um) was about 3.5 times as
strong as its PMOS (2.5/0.35 um), so on an input edge that takes a fifth of the period the inverter switched early
on the rising edge and late on the falling one, and the high time grew by about 50 ps at 1320 MHz. The ring's own
edges are as slow, so the same skew would appear in the loop.

Fix
---

The first inverters' NMOS go from 1.5 to 0.9 um, which centres the trip point and takes load off the ring nodes. The
output inverters stay as they were. Scratch reruns of the bench's 1320 MHz runs with the buffer's sizes edited
(``build/try/duty``, the tt run folders above with the slow and fast headers of ``make tuning``'s runs and the buffer
supplies of ``tests/cases/cml_table`` at 1320 MHz) gave:

.. list-table::
   :header-rows: 1

   * - first NMOS
     - tt, 1.154 V / 1.341 V
     - slow, 1.33 V / 1.376 V
     - fast, 1.04 V / 1.342 V
   * - 1.5 um
     - 56.80 / 55.60 %
     - 56.23 / 56.02 %
     - 56.94 / 54.75 %
   * - 0.9 um
     - 49.55 / 50.60 %
     - 48.54 / 48.84 %
     - 50.19 / 51.01 %

Narrower output PMOS, a wider first PMOS and other splits between the two stages were tried at tt in the same way
and gave 40.5 to 63.1 %.
