.subckt ring_buffer vreg vss inp inn outp outn
* first inverters
xm1 midn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half the output stage, light on the ring node
xm2 midn inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ lvt minimum length, well on at the 1.02 v bottom of vreg
xm3 midp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matches xm1
xm4 midp inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ matches xm2

* output inverters
xm5 outp midn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ rail to rail into the divider clock input at 1.02 v
xm6 outp midn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ lvt minimum length, duty 47 to 57% at vreg/2
xm7 outn midp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches xm5
xm8 outn midp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matches xm6

* wire load
cw_midn midn vss 1.6f
cw_inp inp vss 0.8f
cw_midp midp vss 1.6f
cw_inn inn vss 0.8f
cw_outp outp vss 0.8f
cw_outn outn vss 0.8f
.ends ring_buffer

.subckt ring vreg vss b0 b1 b2 b3 b4 b5 clk clkb
* three inverting stages on each side
xm1 b0 b4 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2x minimum length against flicker, lvt keeps the gain against vreg low at 1.02 v
xm2 b0 b4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ lvt minimum length, band 0 reaches 1.38 ghz at slow with vreg at 1.38 v
xm3 b1 b5 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xm1
xm4 b1 b5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm2
xm5 b2 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xm1
xm6 b2 b0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm2
xm7 b3 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xm1
xm8 b3 b1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm2
xm9 b4 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xm1
xm10 b4 b2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm2
xm11 b5 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xm1
xm12 b5 b3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm2

* cross-coupled inverters hold the sides complementary
xm13 b1 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a twelfth of xm1, weak against the ring inverters
xm14 b1 b0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ a seventeenth of xm2
xm15 b0 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xm13
xm16 b0 b1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ matches xm14
xm17 b3 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xm13
xm18 b3 b2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ matches xm14
xm19 b2 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xm13
xm20 b2 b3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ matches xm14
xm21 b5 b4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xm13
xm22 b5 b4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ matches xm14
xm23 b4 b5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xm13
xm24 b4 b5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ matches xm14

* buffers, the first two loaded like the divider input
xbuffer0 vreg vss b0 b1 dummy0p dummy0n ring_buffer
xbuffer1 vreg vss b2 b3 dummy1p dummy1n ring_buffer
xbuffer2 vreg vss b4 b5 clk clkb ring_buffer
xload0p dummy0p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7  $ 16 ff, the divider clock input plus its wire
xload0n dummy0n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7  $ matches xload0p
xload1p dummy1p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7  $ matches xload0p
xload1n dummy1n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7  $ matches xload0p

* wire load
cw_b0 b0 vss 3.6f
cw_b4 b4 vss 3.6f
cw_b1 b1 vss 3.6f
cw_b5 b5 vss 3.6f
cw_b2 b2 vss 3.6f
cw_b3 b3 vss 3.6f
cw_dummy0p dummy0p vss 0.8f
cw_dummy0n dummy0n vss 0.8f
cw_dummy1p dummy1p vss 0.8f
cw_dummy1n dummy1n vss 0.8f
.ends ring
