.subckt pfd vdd vss ref fb up upb dn dnb

* state flip-flops
xffu ref vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffd fb vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* reset nand, double width for the series stack
xrn1 rst qu rsts vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn2 rsts qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp1 rst qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp2 rst qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 del rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length sets the 300 ps reset delay
xdp1 del rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 rstb del vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 rstb del vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* up outputs, output stage sized for the pump inputs and the old rule's 10 fF route. it now drives the 25.1 fF route
* and 5.6 fF in the cell, about 300 ps from qu to up at tt, which the pump bench measures
* (doc/notes/pump-offset-wire-loads.rst)
xua1 ua qu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, so the pass gate can match it
xua2 ua qu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xut1 qu vdd ub vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate stands in for the inverter delay
xut2 qu vss ub vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuo1 up ua vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuo2 up ua vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuo3 upb ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuo4 upb ub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuk1 up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupled pair aligns the crossings
xuk2 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuk3 upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xuk4 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* down outputs, same as up
xda1 da qd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xda2 da qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt1 qd vdd db vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdt2 qd vss db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdo1 dn da vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdo2 dn da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdo3 dnb db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdo4 dnb db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdk1 dn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdk2 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdk3 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdk4 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load, devices in three snaked rows, n under p, 1.2 um a minimum column, 19 x 14 um
* the up and down halves are drawn as mirror images, so each pair of nets takes the longer span of the two
cw_rstb rstb vss 5.6f  $ 4 terminals, 14.0 um
cw_qu qu vss 9.3f  $ 7 terminals, 22.3 um
cw_qd qd vss 9.3f  $ 7 terminals, 22.3 um
cw_rst rst vss 4.4f  $ 5 terminals, 6.9 um
cw_rsts rsts vss 1.4f  $ 2 terminals, 1.2 um
cw_del del vss 3.0f  $ 4 terminals, 3.4 um
cw_ua ua vss 3.8f  $ 4 terminals, 6.7 um
cw_ub ub vss 3.8f  $ 4 terminals, 6.7 um
cw_up up vss 5.6f  $ 6 terminals, 9.7 um
cw_upb upb vss 5.6f  $ 6 terminals, 9.7 um
cw_da da vss 3.8f  $ 4 terminals, 6.8 um
cw_db db vss 3.8f  $ 4 terminals, 6.8 um
cw_dn dn vss 5.6f  $ 6 terminals, 9.7 um
cw_dnb dnb vss 5.6f  $ 6 terminals, 9.7 um
.ends pfd
