.subckt tspc_div_flop vdd vss clk clkb d q qb
* master, open while clk is low
xm1 d clkb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm2 d clk mn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm3 mnb mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm4 mnb mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm5 mn mnb k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm6 k1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm7 mn clkb k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm8 k2 mnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper

* slave, open while clk is high
xm9 mnb clk qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm10 mnb clkb qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two gates
xm12 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm13 qb q k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm14 k3 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm15 qb clk k4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm16 k4 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper

* wire load, devices in netlist order in two snaked rows, n under p, 1.2 um a minimum column, 8 x 6 um
cw_d d vss 1.4f  $ 2 terminals, 1.2 um
cw_clkb clkb vss 4.5f  $ 4 terminals, 9.4 um
cw_mn mn vss 5.1f  $ 6 terminals, 7.8 um
cw_clk clk vss 4.5f  $ 4 terminals, 9.4 um
cw_mnb mnb vss 5.3f  $ 6 terminals, 8.2 um
cw_k1 k1 vss 1.4f  $ 2 terminals, 1.2 um
cw_k2 k2 vss 1.4f  $ 2 terminals, 1.2 um
cw_qb qb vss 5.2f  $ 6 terminals, 8.0 um
cw_q q vss 3.8f  $ 4 terminals, 6.8 um
cw_k3 k3 vss 1.4f  $ 2 terminals, 1.2 um
cw_k4 k4 vss 1.4f  $ 2 terminals, 1.2 um
.ends

.subckt tspc_div_cell vdd vss fi p mib q m mb
* next q = nor(q, m and p)
xm1 a1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm2 a2 m a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm3 a2 p a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm4 xq fi a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm5 xq q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm6 xq m a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm7 a3 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm8 yq fi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum precharge
xm9 yq xq a4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ wider for a fast evaluate
xm10 a4 fi vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ wider for a fast evaluate

xm11 zq yq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm12 zq fi a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm13 a5 yq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm14 qb zq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm15 qb zq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm16 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ drives the next cell clock
xm17 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ drives the next cell clock

* next m = mi and q
xm18 b1 mib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm19 b2 qb b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm20 xm fi b2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm21 xm mib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm22 xm qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm23 ym fi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum precharge
xm24 ym xm b3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ wider for a fast evaluate
xm25 b3 fi vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ wider for a fast evaluate

xm26 m ym vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm27 m fi b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm28 b4 ym vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm29 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm30 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges

* wire load, devices in netlist order in two snaked rows, n under p, 1.2 um a minimum column, 17 x 7 um
cw_a1 a1 vss 2.2f  $ 3 terminals, 2.4 um
cw_q q vss 7.5f  $ 4 terminals, 21.3 um
cw_a2 a2 vss 2.2f  $ 3 terminals, 2.4 um
cw_m m vss 5.9f  $ 6 terminals, 10.9 um
cw_p p vss 2.3f  $ 2 terminals, 5.0 um
cw_xq xq vss 3.7f  $ 4 terminals, 6.2 um
cw_fi fi vss 7.7f  $ 8 terminals, 13.9 um
cw_a3 a3 vss 1.4f  $ 2 terminals, 1.2 um
cw_yq yq vss 3.7f  $ 4 terminals, 6.2 um
cw_a4 a4 vss 1.4f  $ 2 terminals, 1.2 um
cw_zq zq vss 3.5f  $ 4 terminals, 5.6 um
cw_a5 a5 vss 1.4f  $ 2 terminals, 1.2 um
cw_qb qb vss 6.3f  $ 6 terminals, 12.5 um
cw_b1 b1 vss 1.4f  $ 2 terminals, 1.2 um
cw_mib mib vss 2.0f  $ 2 terminals, 3.8 um
cw_b2 b2 vss 1.4f  $ 2 terminals, 1.2 um
cw_xm xm vss 3.4f  $ 4 terminals, 5.0 um
cw_ym ym vss 3.7f  $ 4 terminals, 6.2 um
cw_b3 b3 vss 1.4f  $ 2 terminals, 1.2 um
cw_b4 b4 vss 1.4f  $ 2 terminals, 1.2 um
cw_mb mb vss 1.6f  $ 2 terminals, 2.0 um
.ends

.subckt tspc_div_last vdd vss fi p n3 mb
* next q = nor(q, m and p)
xm1 a1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm2 a2 m a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm3 a2 p a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm4 xq fi a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the three-high stack
xm5 xq q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm6 xq m a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm7 a3 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm8 yq fi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum precharge
xm9 yq xq a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, quarter rate
xm10 a4 fi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, quarter rate

xm11 zq yq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm12 zq fi a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm13 a5 yq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm14 qb zq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm15 qb zq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm16 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, local load only
xm17 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges

* next m = q or not n3
xm18 b1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x against the clock device in series
xm19 b1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x against the clock device in series
xm20 xm fi b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x against the series pair
xm21 xm qb b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm22 b2 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm23 ym fi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum precharge
xm24 ym xm b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, quarter rate
xm25 b3 fi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, quarter rate

xm26 m ym vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm27 m fi b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm28 b4 ym vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm29 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm30 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges

* wire load, devices in netlist order in two snaked rows, n under p, 1.2 um a minimum column, 17 x 6 um
cw_a1 a1 vss 2.2f  $ 3 terminals, 2.4 um
cw_q q vss 7.4f  $ 4 terminals, 20.9 um
cw_a2 a2 vss 2.2f  $ 3 terminals, 2.4 um
cw_m m vss 5.9f  $ 6 terminals, 10.9 um
cw_p p vss 2.3f  $ 2 terminals, 5.0 um
cw_xq xq vss 3.7f  $ 4 terminals, 6.2 um
cw_fi fi vss 7.7f  $ 8 terminals, 13.9 um
cw_a3 a3 vss 1.4f  $ 2 terminals, 1.2 um
cw_yq yq vss 3.7f  $ 4 terminals, 6.2 um
cw_a4 a4 vss 1.4f  $ 2 terminals, 1.2 um
cw_zq zq vss 3.5f  $ 4 terminals, 5.6 um
cw_a5 a5 vss 1.4f  $ 2 terminals, 1.2 um
cw_qb qb vss 5.9f  $ 6 terminals, 10.9 um
cw_b1 b1 vss 2.2f  $ 3 terminals, 2.4 um
cw_n3 n3 vss 2.0f  $ 2 terminals, 3.8 um
cw_xm xm vss 2.9f  $ 3 terminals, 5.0 um
cw_b2 b2 vss 1.4f  $ 2 terminals, 1.2 um
cw_ym ym vss 3.7f  $ 4 terminals, 6.2 um
cw_b3 b3 vss 1.4f  $ 2 terminals, 1.2 um
cw_b4 b4 vss 1.4f  $ 2 terminals, 1.2 um
cw_mb mb vss 1.6f  $ 2 terminals, 2.0 um
.ends

.subckt tspc_div vdd vss clk n3 n2 n1 n0 fb
* load clocks
xm1 m1b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light tap on m1
xm2 m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm3 ld m1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 flip-flops and the ldb inverter
xm4 ld m1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 12 flip-flops and the ldb inverter
xm5 ldb ld vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 flip-flops
xm6 ldb ld vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 12 flip-flops

* ratio samples
* n is sampled at the end of a cycle (m1 rising) and again at the start of the next (m1 falling). the loaded ratio
* takes the start sample at the next rising edge of m1 only if the two agree, so a word caught mid-change or with
* skewed bits is never loaded. this costs one cycle of latency.
xend0 vdd vss ld ldb n0 e0 eb0 tspc_div_flop
xend1 vdd vss ld ldb n1 e1 eb1 tspc_div_flop
xend2 vdd vss ld ldb n2 e2 eb2 tspc_div_flop
xend3 vdd vss ld ldb n3 e3 eb3 tspc_div_flop
xstart0 vdd vss ldb ld n0 s0 sb0 tspc_div_flop
xstart1 vdd vss ldb ld n1 s1 sb1 tspc_div_flop
xstart2 vdd vss ldb ld n2 s2 sb2 tspc_div_flop
xstart3 vdd vss ldb ld n3 s3 sb3 tspc_div_flop

* sample compare
xm7 a0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm8 a0 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm9 x0 sb0 a0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm10 x0 e0 a0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm11 x0 s0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm12 c0 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm13 x0 sb0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm14 d0 e0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm15 a1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm16 a1 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm17 x1 sb1 a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm18 x1 e1 a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm19 x1 s1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm20 c1 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm21 x1 sb1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm22 d1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm23 a2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm24 a2 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm25 x2 sb2 a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm26 x2 e2 a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm27 x2 s2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm28 c2 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm29 x2 sb2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm30 d2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm31 a3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm32 a3 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm33 x3 sb3 a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm34 x3 e3 a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm35 x3 s3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm36 c3 eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm37 x3 sb3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm38 d3 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm39 agreeb x0 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm40 g1 x1 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm41 g2 x2 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm42 g3 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm43 agreeb x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm44 agreeb x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm45 agreeb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm46 agreeb x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm47 agree agreeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, eight gates
xm48 agree agreeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges

* ratio load
* the loaded ratio changes on the rising edge of m1, one clk cycle before fb rises. every cell has read its bit for
* the cycle by then, and the first read of the next cycle comes two clk edges later.
xm49 h0 agree s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm50 h0 agreeb s0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm51 h0 agreeb r0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm52 h0 agree r0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm53 h1 agree s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm54 h1 agreeb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm55 h1 agreeb r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm56 h1 agree r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm57 h2 agree s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm58 h2 agreeb s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm59 h2 agreeb r2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm60 h2 agree r2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm61 h3 agree s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm62 h3 agreeb s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm63 h3 agreeb r3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xm64 h3 agree r3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 50 MHz
xratio0 vdd vss ld ldb h0 r0 rb0 tspc_div_flop
xratio1 vdd vss ld ldb h1 r1 rb1 tspc_div_flop
xratio2 vdd vss ld ldb h2 r2 rb2 tspc_div_flop
xratio3 vdd vss ld ldb h3 r3 rb3 tspc_div_flop

* divide-by-2/3 chain
* with n3 low, m2 is held high and cells 0 and 1 divide alone (4 + 2 n1 + n0), so n2 is not read.
xcell0 vdd vss clk r0 mb1 q0 m0 mb0 tspc_div_cell
xcell1 vdd vss q0 r1 mb2 q1 m1 mb1 tspc_div_cell
xcell2 vdd vss q1 r2 r3 mb2 tspc_div_last

* feedback driver, high for one clk cycle
xm65 fb mb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the pfd clock pin and the route
xm66 fb mb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x for the pfd clock pin and the route

* wire load, fb driver and the 2/3 cells in a row, the rest in four snaked rows above, flop pins at their centres, 52 x 31 um
cw_m1b m1b vss 3.2f  $ 4 terminals, 4.4 um
cw_m1 m1 vss 9.3f  $ 2 terminals, 32.8 um
cw_ld ld vss 16.3f  $ 4 terminals, 56.5 um
cw_ldb ldb vss 15.2f  $ 2 terminals, 56.5 um
cw_n0 n0 vss 9.2f  $ route between instances, 36.6 um
cw_e0 e0 vss 5.4f  $ 2 terminals, 17.2 um
cw_eb0 eb0 vss 3.9f  $ 2 terminals, 11.4 um
cw_n1 n1 vss 4.9f  $ route between instances, 19.4 um
cw_e1 e1 vss 6.4f  $ 2 terminals, 21.2 um
cw_eb1 eb1 vss 7.0f  $ 2 terminals, 23.6 um
cw_n2 n2 vss 2.9f  $ route between instances, 11.6 um
cw_e2 e2 vss 6.1f  $ 2 terminals, 20.2 um
cw_eb2 eb2 vss 6.7f  $ 2 terminals, 22.6 um
cw_n3 n3 vss 7.2f  $ route between instances, 28.8 um
cw_e3 e3 vss 5.9f  $ 2 terminals, 19.2 um
cw_eb3 eb3 vss 6.5f  $ 2 terminals, 21.6 um
cw_s0 s0 vss 15.1f  $ 4 terminals, 51.6 um
cw_sb0 sb0 vss 12.0f  $ 2 terminals, 43.7 um
cw_s1 s1 vss 13.6f  $ 4 terminals, 45.5 um
cw_sb1 sb1 vss 8.1f  $ 2 terminals, 28.0 um
cw_s2 s2 vss 10.5f  $ 4 terminals, 33.5 um
cw_sb2 sb2 vss 3.5f  $ 2 terminals, 9.8 um
cw_s3 s3 vss 10.1f  $ 4 terminals, 31.9 um
cw_sb3 sb3 vss 6.6f  $ 2 terminals, 22.0 um
cw_a0 a0 vss 3.0f  $ 4 terminals, 3.6 um
cw_x0 x0 vss 14.0f  $ 6 terminals, 42.9 um
cw_c0 c0 vss 1.4f  $ 2 terminals, 1.2 um
cw_d0 d0 vss 1.4f  $ 2 terminals, 1.2 um
cw_a1 a1 vss 3.0f  $ 4 terminals, 3.6 um
cw_x1 x1 vss 11.4f  $ 6 terminals, 32.6 um
cw_c1 c1 vss 1.4f  $ 2 terminals, 1.2 um
cw_d1 d1 vss 1.4f  $ 2 terminals, 1.2 um
cw_a2 a2 vss 3.0f  $ 4 terminals, 3.6 um
cw_x2 x2 vss 9.3f  $ 6 terminals, 24.2 um
cw_c2 c2 vss 1.4f  $ 2 terminals, 1.2 um
cw_d2 d2 vss 1.4f  $ 2 terminals, 1.2 um
cw_a3 a3 vss 3.0f  $ 4 terminals, 3.6 um
cw_x3 x3 vss 7.2f  $ 6 terminals, 15.8 um
cw_c3 c3 vss 1.4f  $ 2 terminals, 1.2 um
cw_d3 d3 vss 1.4f  $ 2 terminals, 1.2 um
cw_agreeb agreeb vss 11.8f  $ 15 terminals, 15.1 um
cw_g1 g1 vss 1.4f  $ 2 terminals, 1.2 um
cw_g2 g2 vss 1.4f  $ 2 terminals, 1.2 um
cw_g3 g3 vss 1.4f  $ 2 terminals, 1.2 um
cw_agree agree vss 9.1f  $ 10 terminals, 15.2 um
cw_h0 h0 vss 6.5f  $ 4 terminals, 17.2 um
cw_r0 r0 vss 14.9f  $ 2 terminals, 55.3 um
cw_h1 h1 vss 8.0f  $ 4 terminals, 23.4 um
cw_r1 r1 vss 12.2f  $ 2 terminals, 44.4 um
cw_h2 h2 vss 9.6f  $ 4 terminals, 29.6 um
cw_r2 r2 vss 16.0f  $ 2 terminals, 59.3 um
cw_h3 h3 vss 11.1f  $ 4 terminals, 35.8 um
cw_r3 r3 vss 18.1f  $ 2 terminals, 67.9 um
cw_mb1 mb1 vss 4.3f  $ route between instances, 17.0 um
cw_q0 q0 vss 4.3f  $ route between instances, 17.0 um
cw_mb0 mb0 vss 4.1f  $ 2 terminals, 12.2 um
cw_mb2 mb2 vss 4.3f  $ route between instances, 17.3 um
cw_q1 q1 vss 4.3f  $ route between instances, 17.3 um
cw_fb fb vss 1.7f  $ 2 terminals, 2.7 um
.ends
