* behavioural stand-in: the clock passed through while en is high

.subckt outbuf vdd vss clk en out
bout out vss v = v(en) > 0.9 ? v(clk) : 0
.ends outbuf
