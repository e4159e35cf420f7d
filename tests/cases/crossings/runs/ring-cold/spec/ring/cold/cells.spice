* bias
.subckt bias vdd vss en nbias pbias
.ends bias

* ring
.subckt ring vreg vss b0 b1 b2 b3 b4 b5
.ends ring

* bands, extracted by Magic
.subckt bands vreg vss node band2 band1 band0
.ends bands
