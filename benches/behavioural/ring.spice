* behavioural stand-in: quadrature oscillator at f = 1.03 GHz exp(2.3 (vreg - 1)) 0.93^code, fitted to the
* vco bench at tt near 1 V,
* with its amplitude held at 1 and its band code read from b0

.subckt ring vreg vss b0 b1 b2 b3 b4 b5 clk clkb
rload0 b0 vss 1g
bfrequency f vss v = 1.03 * exp(2.3 * (v(vreg) - 1.0)) * pow(0.93, floor(v(b0) / 0.1 + 0.5))
bx vss x i = 1n * 6.2831853e9 * (-v(f) * v(y) + 0.05 * v(f) * (1 - v(x)*v(x) - v(y)*v(y)) * v(x))
by vss y i = 1n * 6.2831853e9 * (v(f) * v(x) + 0.05 * v(f) * (1 - v(x)*v(x) - v(y)*v(y)) * v(y))
cx x vss 1n ic=1
rx x vss 1g
ikick vss x pulse(0 10m 0 10p 10p 100p 1)
cy y vss 1n ic=0
ry y vss 1g
bclk clk vss v = v(vreg) * 0.5 * (1 + tanh(8 * v(x)))
bclkb clkb vss v = v(vreg) * 0.5 * (1 - tanh(8 * v(x)))
.ends ring

.subckt ring_buffer vreg vss inp inn outp outn
bp outp vss v = v(vreg) * 0.5 * (1 + tanh(20 * (v(inp) - v(inn))))
bn outn vss v = v(vreg) * 0.5 * (1 - tanh(20 * (v(inp) - v(inn))))
.ends ring_buffer
