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
* floorplan: 5 x 10 um beside its stage with nmos below and pmos above, the inputs' span counted in the ring
cw_midn midn vss 4.1f  $ 4 terminals, 8 um
cw_inp inp vss 1.1f  $ 2 terminals, 0 um
cw_midp midp vss 4.1f  $ 4 terminals, 8 um
cw_inn inn vss 1.1f  $ 2 terminals, 0 um
cw_outp outp vss 3.1f  $ 2 terminals, 8 um
cw_outn outn vss 3.1f  $ 2 terminals, 8 um
.ends ring_buffer

.subckt ring vreg vss b0 b1 b2 b3 b4 b5 clk clkb
* three inverting stages on each side
xm1 b0 b4 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 nf=2 ad=2.936 as=2.936 pd=21.12 ps=21.12  $ 2x minimum length against flicker, 2.25 times the old ring, which dilutes the fixed wire load
xm2 b0 b4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74  $ lvt minimum length, band 0 reaches 1.39 ghz at slow with vreg at 1.38 v
xm3 b1 b5 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 nf=2 ad=2.936 as=2.936 pd=21.12 ps=21.12  $ matches xm1
xm4 b1 b5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74  $ matches xm2
xm5 b2 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 nf=2 ad=2.936 as=2.936 pd=21.12 ps=21.12  $ matches xm1
xm6 b2 b0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74  $ matches xm2
xm7 b3 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 nf=2 ad=2.936 as=2.936 pd=21.12 ps=21.12  $ matches xm1
xm8 b3 b1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74  $ matches xm2
xm9 b4 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 nf=2 ad=2.936 as=2.936 pd=21.12 ps=21.12  $ matches xm1
xm10 b4 b2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74  $ matches xm2
xm11 b5 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.3 nf=2 ad=2.936 as=2.936 pd=21.12 ps=21.12  $ matches xm1
xm12 b5 b3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 nf=5 ad=3.915 as=3.915 pd=28.74 ps=28.74  $ matches xm2

* cross-coupled inverters hold the sides complementary
xm13 b1 b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.3 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  $ a twelfth of xm1, weak against the ring inverters
xm14 b1 b0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28  $ a seventeenth of xm2
xm15 b0 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.3 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  $ matches xm13
xm16 b0 b1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28  $ matches xm14
xm17 b3 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.3 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  $ matches xm13
xm18 b3 b2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28  $ matches xm14
xm19 b2 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.3 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  $ matches xm13
xm20 b2 b3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28  $ matches xm14
xm21 b5 b4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.3 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  $ matches xm13
xm22 b5 b4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28  $ matches xm14
xm23 b4 b5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.3 nf=1 ad=0.3248 as=0.3248 pd=2.82 ps=2.82  $ matches xm13
xm24 b4 b5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28  $ matches xm14

* buffers, the first two loaded like the divider input
xbuffer0 vreg vss b0 b1 dummy0p dummy0n ring_buffer
xbuffer1 vreg vss b2 b3 dummy1p dummy1n ring_buffer
xbuffer2 vreg vss b4 b5 clk clkb ring_buffer
xload0p dummy0p vss sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67  $ 29.2 ff, the extracted divider's clock input (24.2 ff at 1.2 ghz, tt) and its 20 um route
xload0n dummy0n vss sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67  $ matches xload0p
xload1p dummy1p vss sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67  $ matches xload0p
xload1n dummy1n vss sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67  $ matches xload0p

* wire load
* floorplan: three stages in a row at a 21.3 um pitch, 11 um tall, b4 and b5 run back from the third stage to the first
cw_b0 b0 vss 9.6f  $ 8 terminals, 21.3 um
cw_b4 b4 vss 15.0f  $ 8 terminals, 42.7 um
cw_b1 b1 vss 9.6f  $ 8 terminals, 21.3 um
cw_b5 b5 vss 15.0f  $ 8 terminals, 42.7 um
cw_b2 b2 vss 9.6f  $ 8 terminals, 21.3 um
cw_b3 b3 vss 9.6f  $ 8 terminals, 21.3 um
.ends ring
