Lock run started with the PFD holding dn
========================================

The first transistor lock run at tt started at the right control voltage, but the tile clock slowed from 600 to
about 510 MHz within 30 ns, the feedback edges came 5 to 8 ns late and the loop slipped a cycle before it settled.
The operating point had left the PFD's feedback flip-flop set (fb sits high at t = 0), so dn was asserted from the
start and the pump's IR drop across the filter resistor pulled vctrl down by about 70 mV before the first reference
edge. The lock bench now holds the PFD's reset node low through the operating point, so the run starts with both
flip-flops clear, as after a reset, and the first edges are the reference and then the feedback 1 ns later.
