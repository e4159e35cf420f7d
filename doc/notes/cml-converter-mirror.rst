Converter mirror load too weak
==============================

The first CML-to-CMOS converter had 2/0.3 um PFETs in its mirror load. In a DC sweep at tt (scratch converter deck,
one input swept from 1.1 to 1.8 V against 1.45 V on the other) both mirror nodes sat near 0.29 V and the output
stayed low for either input polarity. The kit's 1.8 V PFET carries under 45 uA at 1.1 V source-gate voltage at that
size, so the mirror could not take half of the 150 uA tail and the input pair fell into triode. The mirror devices
are now 8/0.15 um, which puts the balanced amplifier output near 0.9 V, and the first inverter was given a 5:1 PFET
ratio to centre the duty.
