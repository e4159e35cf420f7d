* behavioural stand-in: the band code, as 0.1 V a step, for the behavioural ring to read

.subckt bands vreg vss node band2 band1 band0
bcode code vss v = 0.4*u(v(band2)-0.9) + 0.2*u(v(band1)-0.9) + 0.1*u(v(band0)-0.9)
rcode code node 100k
.ends bands
