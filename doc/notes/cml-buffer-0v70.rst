Upper edge set by the ring buffer at 0.70 V
===========================================

In the scratch cml bench with the ring's own ``ring_buffer`` on 0.70 V, the divider divided from 150 MHz (the
lowest point of the sweep) up to 1022 MHz at tt and 786 MHz at slow. At slow and -40 C it failed at every frequency
tried (300, 540 and 900 MHz). The buffer output swung only 0 to 0.11 V at 840 MHz at tt and 0 to 0.06 V at 900 MHz
at slow, and it did no better into a plain 16 fF load. At slow and -40 C the buffer output stayed within 25 mV of
ground even at 150 MHz. The limit is therefore the buffer's and not the divider's clock load. With the same buffer
on 1.30 V the divider divides from 150 MHz to 1500 MHz at slow. Nothing in the divider can restore a swing that the
buffer does not deliver, so the fix is pending outside this block, either in the buffer or in the frequencies that
the bench asks of a 0.70 V buffer.
