Parasitic estimates
===================

The blocks are simulated as schematics until they are drawn, so every schematic carries estimated junction and
wire capacitance. The same rule holds in every cell and in the loop top level.

Junctions
---------

Every MOSFET carries drain and source areas and perimeters for a contacted diffusion 0.29 um long. For a device of
total width W in nf fingers, with finger width Wf = W / nf:

======== ==============================
quantity value
======== ==============================
ad, as   0.29 Wf (nf + 1) / 2  (um^2)
pd, ps   (nf + 1) (Wf + 0.29)  (um)
======== ==============================

A single finger therefore has ad = 0.29 W and pd = 2 (W + 0.29).

Wires
-----

Inside a block, every net that joins two or more device terminals carries a capacitor to vss of 0.4 fF for each
device terminal on it, which stands for about 3 um of minimum-width metal-1 for each connection. The supplies (vdd,
vss, vreg) are left out. The capacitors are named cw_NET and are listed at the end of each subcircuit.

Between blocks, a net carries 0.1 fF for each um of its estimated route on metal-2. Blocks placed side by side are
taken at 20 um (the ring with its band banks, the ring buffers with the CML divider, the divider with its
converters), which gives 2 fF. Every other net between blocks is taken at 100 um, which gives 10 fF. These
capacitors are in the loop top level and in the block testbenches wherever they join two blocks.

The filter's drawn C2 is 0.95 pF less every measured capacitance on vctrl, wire estimate included.

Once a block is drawn, its estimates are replaced by capacitance extracted from the layout.

Wire rule fitted to the drawn cells
-----------------------------------

The extracted layouts of ``cml_div2`` and ``cml2cmos`` carry far more wiring than the rule above gives them (206.9
against 25.6 fF in the divider, 30.5 against 6.8 fF in the converter). A rule with a term for the size of the net
follows the extracted layout more closely:

.. math::

   C_w = a\,n + b\,s, \qquad a = 0.531\ \mathrm{fF}, \quad b = 0.251\ \mathrm{fF/um}

Here n is the number of device terminals on the net in the schematic (gate, drain and source of each MOSFET and both
terminals of each resistor and capacitor, with the latches flattened), and s is the net's span on the layout, the
half-perimeter in um of the bounding box of its poly and metal. The coefficients are a least-squares fit without a
constant term. C_w is the sum of every extracted capacitor on the net, and a coupling capacitor is counted in full
on both of its nets, so the rule applied as a capacitor to vss takes every neighbour as quiet.

The figures come from ``make wire-fit`` at revision 2a3b38e (``build/wire-fit/fit.txt``). The capacitance is that of
the extracted layout (``signoff extract``, capacitance only), the terminal counts come from the schematics, and the
spans come from the drawn GDS, with each layout net named by a netlist comparison against the schematic. The fit
uses the 20 signal nets that join two or more terminals, with 77 terminals and 263.9 fF between them. The
single-terminal ports (``clk`` and ``clkb`` of the divider, ``inp``, ``inn`` and ``nbias`` of the converter) are
listed by the run but left out of the fit, as they are out of the rule.

========== ============================= ========= ======= ========= ======== =======
cell       net                           terminals span um extracted fitted   error
                                                           fF        fF       %
========== ============================= ========= ======= ========= ======== =======
cml_div2   gate                          4         96.2    15.26     26.25    +72.0
cml_div2   gateb                         4         99.8    16.08     27.13    +68.8
cml_div2   in                            6         83.6    20.78     24.14    +16.2
cml_div2   ip                            6         56.0    18.42     17.23    -6.5
cml_div2   nbias                         2         94.0    45.03     24.62    -45.3
cml_div2   qn                            6         68.1    19.56     20.25    +3.6
cml_div2   qp                            6         75.6    20.01     22.12    +10.6
cml_div2   replica                       2         4.5     1.19      2.18     +83.4
cml_div2   vcm                           6         37.6    15.52     12.60    -18.8
cml_div2   xmaster_regen, xslave_regen   3         14.9    8.14      5.32     -34.6
cml_div2   xmaster_sense, xslave_sense   3         19.7    11.43     6.54     -42.8
cml_div2   xmaster_tail, xslave_tail     3         32.6    15.04     9.75     -35.1
cml2cmos   amp                           4         15.7    5.01      6.07     +21.1
cml2cmos   mirror                        4         15.8    4.73      6.09     +28.7
cml2cmos   out                           2         12.1    2.88      4.09     +41.7
cml2cmos   square                        4         13.8    3.79      5.58     +47.2
cml2cmos   tail                          3         15.4    6.45      5.46     -15.4
========== ============================= ========= ======= ========= ======== =======

The spread over the 20 nets is given below, the error being the fitted less the extracted value. A fit on the
terminal count alone is given for comparison with the 0.4 fF of the present rule.

=============== ============ ========= ======== ================================= ================================
fit             coefficients rms fF    rms %    worst fF                          worst %
=============== ============ ========= ======== ================================= ================================
a n + b s       a = 0.531 fF 6.38      41       -20.4 (``nbias`` of ``cml_div2``) +83 (``replica`` of ``cml_div2``)
                b = 0.251 fF
                per um
a' n            a' = 3.195   9.63      129      -38.6 (``nbias`` of ``cml_div2``) +438 (``replica`` of ``cml_div2``)
                fF
=============== ============ ========= ======== ================================= ================================

The terminal count alone needs eight times the present 0.4 fF and still misses the long nets, because most of the
capacitance of a long net is in its span. The largest error is on the divider's ``nbias``, which runs on metal 2
across both latches and along the gate strap of each 110 um tail device. The clock lanes ``gate`` and ``gateb``
come out 70 % high because they are drawn narrow and far apart to keep their coupling low. The fit rests on two
cells only, and on the divider's nets for the most part, so its coefficients should be refitted as more blocks are
drawn.

The fitted rule is not applied to the undrawn cells yet. Their schematics and the loop top level still carry the
estimates of the rule above.

As an example, the ring nodes ``b0`` to ``b5`` each join 13 terminals: eight in the ring (the drains of one stage,
the gates of the next and the cross-coupled pair), the two input gates of a ring buffer, and the top plates of the
three capacitors in its band bank. For the span, the three stages are taken in a row at a 16 um pitch, each stage
about 10 um tall with its cross-coupled pairs and its buffer. The six band banks sit in a row below them, each 8 um
wide and 20 um tall, and each stage has its two banks under it. A node then spans one stage pitch across and a bank
plus half a stage down, 16 + 25 = 41 um. The nodes ``b4`` and ``b5`` run back from the third stage to the first,
which gives 32 + 25 = 57 um. Today each node carries 7.6 fF of estimated wiring: 3.6 fF in the ring, 0.8 fF at the
ring buffer's input, 1.2 fF in the band bank and 2 fF between the blocks. The fitted rule covers the whole node,
so it replaces all four.

======== ========= ======= ================= ============== ===========
nodes    terminals span um fitted rule fF    today fF       ratio
======== ========= ======= ================= ============== ===========
b0 to b3 13        41      17.2              7.6            2.3
b4, b5   13        57      21.2              7.6            2.8
======== ========= ======= ================= ============== ===========

These predictions come from the fitted rule with the schematic terminal counts and the floorplan above, not from a
layout. The terminal count alone (3.195 fF each) would give 41.5 fF, 5.5 times today's estimate.
