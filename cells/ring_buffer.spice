* ring buffer: two inverter pairs from a complementary pair of ring nodes to rail-to-rail clocks on the ring's supply.
* Three of them sit beside the ring core in the top level (b0/b1 and b2/b3 into dummy loads, b4/b5 into the divider),
* so that every ring node carries the same buffer input. The cell is drawn by layout/ring_buffer.py, and its wiring
* comes from the extracted layout, so it carries no wire estimate here.
.subckt ring_buffer vreg vss inp inn outp outn
* first inverters
xm1 midn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 nf=2 ad=0.1958 as=0.1958 pd=2.22 ps=2.22  $ against xm2 puts the trip point near vreg/2, so slow ring edges keep a 50% duty
xm2 midn inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=2 ad=0.5438 as=0.5438 pd=4.62 ps=4.62  $ lvt minimum length, well on at the 1.02 v bottom of vreg
xm3 midp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 nf=2 ad=0.1958 as=0.1958 pd=2.22 ps=2.22  $ matches xm1
xm4 midp inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=2 ad=0.5438 as=0.5438 pd=4.62 ps=4.62  $ matches xm2

* output inverters
xm5 outp midn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=4 ad=0.5438 as=0.5438 pd=5.2 ps=5.2  $ rail to rail into the divider clock input at 1.02 v
xm6 outp midn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=4 ad=0.9063 as=0.9063 pd=7.7 ps=7.7  $ lvt minimum length, drives the divider's clock input and route
xm7 outn midp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=4 ad=0.5438 as=0.5438 pd=5.2 ps=5.2  $ matches xm5
xm8 outn midp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=4 ad=0.9063 as=0.9063 pd=7.7 ps=7.7  $ matches xm6

.ends ring_buffer
