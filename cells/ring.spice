* the ring core: its three buffers and their dummy loads sit beside it in every deck that holds it (ring_buffer)
.subckt ring vreg vss b0 b1 b2 b3 b4 b5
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

* wire load
* floorplan: three stages in a row at a 21.3 um pitch, 11 um tall, b4 and b5 run back from the third stage to the first
cw_b0 b0 vss 9.6f  $ 8 terminals, 21.3 um
cw_b4 b4 vss 15.0f  $ 8 terminals, 42.7 um
cw_b1 b1 vss 9.6f  $ 8 terminals, 21.3 um
cw_b5 b5 vss 15.0f  $ 8 terminals, 42.7 um
cw_b2 b2 vss 9.6f  $ 8 terminals, 21.3 um
cw_b3 b3 vss 9.6f  $ 8 terminals, 21.3 um
.ends ring
