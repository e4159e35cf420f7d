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
