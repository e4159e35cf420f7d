Detector thresholds with a loaded reference
===========================================

The first detector bench bisected the offset between the reference and feedback sources, and the detector's
precharge device (4 um of gate) hung directly on ref. The ref inverter then switched about 18 ps later than the fb
inverter, so the offset at the PFD inputs differed from the source offset with a sign that followed the search.
The early and late thresholds came out as 285 and 331 ps at tt, although the cell is symmetric in up and dn.

The precharge gate is now driven from a local buffer, so ref sees one minimum inverter, and the bench reports the
offset measured between the ref and fb edges at the PFD inputs for the smallest offset that raised `late`. With the
same resistor the two thresholds were 306 and 310 ps at tt.
