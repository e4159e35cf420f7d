* behavioural stand-in: fixed mirror gate voltages while en is high

.subckt bias vdd vss en nbias pbias
bnbias nbias vss v = v(en) > 0.9 ? 0.60 : 0
bpbias pbias vss v = v(en) > 0.9 ? v(vdd) - 0.75 : v(vdd)
.ends bias
