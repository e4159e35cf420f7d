* behavioural stand-in for the ring, its bands and buffers, the CML divider, the converters and the TSPC
* divider, fitted at the corner from ring runs of the transistor netlist:
* f = exp(lf0 + lf1 (vreg - vfit) + lf2 (vreg - vfit)^2), supply current i0 + i1 (vreg - vfit) + i2 (vreg - vfit)^2

.subckt fitted_oscillator vdd vss vreg fb slip
+ vfit=1.2 lf0=20.9 lf1=1.0 lf2=0 i0=1m i1=1m i2=0 cring=1p fnominal=1.2e9 ratio=24 lag=1n sharpness=100

* ring frequency in GHz
bfrequency frequency vss v = 1e-9 * exp(lf0 + lf1 * (v(vreg) - vfit) + lf2 * (v(vreg) - vfit) * (v(vreg) - vfit))

* ring phase against the nominal ring, in cycles
* the state is the slip from a ring at fnominal, so it stays within a few cycles and the solver's relative
* tolerance does not act on thousands of accumulated cycles
bslip vss slip i = 1e-9 * (1e9 * v(frequency) - fnominal)
cslip slip vss 1n
rslip slip vss 1t

* regulator load, mean current and the switched capacitance of the ring
bload vreg vss i = i0 + i1 * (v(vreg) - vfit) + i2 * (v(vreg) - vfit) * (v(vreg) - vfit)
cload vreg vss {cring}

* feedback edge every ratio ring cycles, delayed by the divider chain's latency
* the phase at time - lag is taken to first order, so the edge time follows the ring phase and not a delay line
bfeedback drive vss v = v(vdd, vss) * 0.5 * (1 + tanh(sharpness * sin(6.283185307179586 *
+ ((fnominal * time + v(slip) - 1e9 * v(frequency) * lag) / ratio))))
rfeedback drive fb 1k
.ends fitted_oscillator
