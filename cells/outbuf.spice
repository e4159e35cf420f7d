.subckt outbuf_latch vdd vss open openb d qb
xm1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm2 qb openb a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm3 qb open a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm4 a2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

xm5 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xm6 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges
xm7 a3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm8 qb open a3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm9 qb openb a4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper
xm10 a4 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper

* wire load, devices in netlist order in two snaked rows, n under p, 1.2 um a minimum column, 6 x 5 um
cw_a1 a1 vss 1.4f  $ 2 terminals, 1.2 um
cw_d d vss 2.0f  $ 2 terminals, 3.8 um
cw_qb qb vss 5.0f  $ 6 terminals, 7.3 um
cw_openb openb vss 2.1f  $ 2 terminals, 4.3 um
cw_open open vss 2.2f  $ 2 terminals, 4.5 um
cw_a2 a2 vss 1.4f  $ 2 terminals, 1.2 um
cw_q q vss 4.0f  $ 4 terminals, 7.7 um
cw_a3 a3 vss 1.4f  $ 2 terminals, 1.2 um
cw_a4 a4 vss 1.4f  $ 2 terminals, 1.2 um
.ends

.subckt outbuf vdd vss clk en out
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, latch clocks only
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for balanced edges

* enable retiming
* en is asynchronous, so it passes three latches before the gate latch. a sample taken as en switches then has a
* full clk cycle to settle before the gate latch can see it.
xsync1 vdd vss clk clkb en s1 outbuf_latch
xsync2 vdd vss clkb clk s1 s2 outbuf_latch
xsample vdd vss clk clkb s2 s3 outbuf_latch
xgate vdd vss clkb clk s3 on outbuf_latch

* clock gate, opens and closes while clk is low
xm3 g clk c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm4 c1 on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xm5 g clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches the series pulldown
xm6 g on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches the series pulldown

* tapered driver
xm7 d1 g vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ taper
xm8 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ taper, p/n ratio for 50% duty
xm9 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.522 as=0.522 pd=4.47 ps=4.47  $ taper
xm10 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=4 ad=1.015 as=1.015 pd=8.45 ps=8.45  $ taper, p/n ratio for 50% duty
xm11 out d2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=4 ad=1.2687 as=1.2687 pd=10.2 ps=10.2  $ 200 fF in under 150 ps
xm12 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=3.19 as=3.19 pd=25.19 ps=25.19  $ 200 fF in under 150 ps, p/n ratio for 50% duty

* wire load, devices in netlist order in three snaked rows, latches as 6 x 5.5 um blocks, 15 x 18 um
cw_clkb clkb vss 6.0f  $ 2 terminals, 19.8 um
cw_clk clk vss 8.1f  $ 4 terminals, 23.9 um
cw_s1 s1 vss 1.6f  $ route between instances, 6.2 um
cw_s2 s2 vss 1.8f  $ route between instances, 7.3 um
cw_s3 s3 vss 1.6f  $ route between instances, 6.2 um
cw_on on vss 3.9f  $ 2 terminals, 11.4 um
cw_g g vss 5.6f  $ 5 terminals, 11.6 um
cw_c1 c1 vss 1.4f  $ 2 terminals, 1.2 um
cw_d1 d1 vss 3.4f  $ 4 terminals, 5.2 um
cw_d2 d2 vss 4.4f  $ 4 terminals, 8.9 um
cw_out out vss 1.9f  $ 2 terminals, 3.3 um
.ends
