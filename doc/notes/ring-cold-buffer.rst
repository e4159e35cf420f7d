Clock output stuck low at slow process and -40 C
================================================

On the vco bench at slow process, -40 C and 1.71 V, with vctrl at 0.70 V in bands 0 to 2, the ring oscillated
but clk and clkb stayed within 35 mV of ground, so no frequency could be read. The buffer's first inverter only
pulled its output down to about 0.22 V within a half period, because the lvt NMOS is close to its threshold at
0.70 V and -40 C, and the output PMOS then never turned on. Bands 3 to 5 ran at 76 to 91 MHz at the same point,
and bands 6 and 7 gave too few cycles within the bench's run length. This crossing lies outside the three corners.

The fix is the regulator's new transfer. With vreg halfway between vctrl and vfix, vreg at vctrl = 0.665 V is about
1.08 V at slow process and -40 C, where the buffer's NMOS is well above threshold. The ring buffers are unchanged.
The vco bench at that crossing is recorded in doc/crossings.rst.

