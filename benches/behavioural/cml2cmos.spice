* behavioural stand-in: a limiting comparator to CMOS levels

.subckt cml2cmos vdd vss inp inn out nbias
bout out vss v = v(vdd) * 0.5 * (1 + tanh(40 * (v(inp) - v(inn))))
.ends cml2cmos
