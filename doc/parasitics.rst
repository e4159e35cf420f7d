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

Every signal net carries a capacitor to vss for its wiring, from the rule fitted to the drawn cells below:

.. math::

   C_w = a\,n + b\,s, \qquad a = 0.531\ \mathrm{fF}, \quad b = 0.251\ \mathrm{fF/um}

Inside a block, n is the number of device terminals on the net in that cell and s is the net's span on a floorplan
sketch of the cell, the half-perimeter of the bounding box of its terminals. Each cell states its sketch in the
comment above its wire load (most cells take their devices in rows with the NMOS under the PMOS and about 1.2 um a
minimum-width column, resistors folded into 10 um segments), and each capacitor gives its terminal count and span
beside it. A net with a single terminal in the cell gets no capacitor there. The supplies (vdd, vss, vreg) are left
out. The capacitors are named cw_NET and are listed at the end of each subcircuit. A parent cell also carries the
route between its child cells, and halves of a cell that are drawn as mirror images (the up and down paths of the
PFD and the pump's switches) take the longer span of each pair, so that they stay matched.

Between blocks, a net carries b for each um of its estimated route, in the loop top level and in every testbench
wherever a net joins two blocks:

=================================================== ========= =========
route                                               length um wire fF
=================================================== ========= =========
ring node to its band bank (b0 to b5)               5         1.3
blocks side by side (ring buffers to the CML        20        5.0
divider, divider to its converters)
every other net between blocks                      100       25.1
=================================================== ========= =========

The ring nodes' short route is the part of the node that neither the ring nor the band bank covers, since each of
those cells carries its own share of the node's span (see the ring nodes below).

The sum of the wire capacitors in each cell file, under the old rule (revision 61db5e7) and the fitted one, counted
from the files (the pump's file holds its two amplifiers, and the top level's figure is its routes between blocks):

================== ============ ============== ======
cell file          old rule fF  fitted rule fF ratio
================== ============ ============== ======
bias               16.0         103.1          6.4
pfd                27.6         70.6           2.6
pump               116.8        626.6          5.4
filter             79.2         452.7          5.7
regulator          54.0         1335.9         24.7
ring               31.2         85.0           2.7
bands              7.2          30.9           4.3
tspc_div           138.8        571.4          4.1
outbuf             19.6         60.6           3.1
pulse_detector     16.8         100.2          6.0
lentick (top)      144.0        339.0          2.4
================== ============ ============== ======

The regulator's share is the largest because its MIM capacitors (about 5 pF on the pass device's gate) and its
300 um pass device fill a sketch of 290 by 250 um, so most of its amplifier's nets span 150 to 400 um; the ripple
and noise rows are measured with them. The ring's sum is small beside its effect, since its nodes are the fastest
nets of the loop (see the ring nodes below).

The filter's drawn C2 is 0.95 pF less every capacitance on vctrl, wire estimate included.

Once a block is drawn, its estimates are replaced by capacitance extracted from the layout.

Wire rule fitted to the drawn cells
-----------------------------------

The rule replaced one of 0.4 fF a device terminal inside a block and 0.1 fF a um between blocks, which the extracted
layouts of ``cml_div2`` and ``cml2cmos`` showed to read low (206.9 against 25.6 fF of wiring in the divider, 30.5
against 6.8 fF in the converter). For the fit, n is the number of device terminals on the net in the schematic
(gate, drain and source of each MOSFET and both terminals of each resistor and capacitor, with the latches
flattened), and s is the net's span on the layout, the half-perimeter in um of the bounding box of its poly and
metal. The coefficients are a least-squares fit without a constant term. C_w is the sum of every extracted capacitor
on the net, and a coupling capacitor is counted in full on both of its nets, so the rule applied as a capacitor to
vss takes every neighbour as quiet.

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
terminal count alone is given for comparison with the 0.4 fF of the old rule.

=============== ============ ========= ======== ================================= ================================
fit             coefficients rms fF    rms %    worst fF                          worst %
=============== ============ ========= ======== ================================= ================================
a n + b s       a = 0.531 fF 6.38      41       -20.4 (``nbias`` of ``cml_div2``) +83 (``replica`` of ``cml_div2``)
                b = 0.251 fF
                per um
a' n            a' = 3.195   9.63      129      -38.6 (``nbias`` of ``cml_div2``) +438 (``replica`` of ``cml_div2``)
                fF
=============== ============ ========= ======== ================================= ================================

The terminal count alone needs eight times the old 0.4 fF and still misses the long nets, because most of the
capacitance of a long net is in its span. The largest error is on the divider's ``nbias``, which runs on metal 2
across both latches and along the gate strap of each 110 um tail device. The clock lanes ``gate`` and ``gateb``
come out 70 % high because they are drawn narrow and far apart to keep their coupling low. The fit rests on two
cells only, and on the divider's nets for the most part, so its coefficients should be refitted as more blocks are
drawn.

Ring nodes
----------

The ring nodes ``b0`` to ``b5`` carry the most wiring for their size. Each joins 13 terminals: eight in the ring (the
drains of one stage, the gates of the next and the cross-coupled pair), the two input gates of a ring buffer, and the
top plates of the three capacitors in its band bank. The three stages sit in a row at a 21.3 um pitch, each about
11 um tall with its cross-coupled pairs and with its buffer beside it, and the six band banks, each 10.5 um wide and 26 um tall, sit
in a row below them, two under each stage. The nodes ``b4`` and ``b5`` run back from the third stage to the first.

Each share is given with its terminal count and span in parentheses.

======== ==================== ============= ================= ====== ========== ========
nodes    in the ring          at the buffer in the band bank  route  whole node old rule
======== ==================== ============= ================= ====== ========== ========
b0 to b3 9.6 fF (8, 21.3 um)  1.1 fF (2)    8.1 fF (3, 26 um) 1.3 fF 20.1 fF    7.6 fF
b4, b5   15.0 fF (8, 42.7 um) 1.1 fF (2)    8.1 fF (3, 26 um) 1.3 fF 25.5 fF    7.6 fF
======== ==================== ============= ================= ====== ========== ========

The fitted rule therefore puts 2.6 times the old estimate on ``b0`` to ``b3`` and 3.4 times on ``b4`` and ``b5``.
The stages were widened for it (``doc/notes/ring-range-wire-load.rst``), which lengthened their pitch from the 16 um
first sketched. The open plates of the band bank carry 4.4 to 6.7 fF. The two dummy ring buffers are loaded by MIM
plates equal to the extracted divider's clock input and its 20 um route (``doc/notes/ring-dummy-load.rst``).

The ring buffer is now drawn (``layout/ring_buffer.py``, 6.26 by 10.37 um) and simulated from its extracted layout,
so the column "at the buffer" above is replaced in every bench by the extraction. ``signoff extract
signoff/cml_div2.toml ring_buffer`` on revision a18b759 gives 1.2 fF on each input, 3.2 fF on each middle node and
2.15 fF on each output, against the rule's 1.1, 4.1 and 3.1 fF. The routes from the ring nodes to the buffers stay
estimated with the other routes between blocks.
