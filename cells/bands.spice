.subckt bands vreg vss node band2 band1 band0
* bit 2
xc2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=9.27 l=9.27  $ four steps of ring period once the open-plate residue is counted, 1.95 times the old bank's area
xm2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=11.7 l=0.15 nf=2 ad=2.545 as=2.545 pd=18.42 ps=18.42  $ on-resistance a small fraction of a period with xc2
xp2 plate2 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak lvt pull-up, keeps an open plate near vreg and above ground

* bit 1
xc1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=6.59 l=6.59  $ two steps
xm1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=5.85 l=0.15 nf=1 ad=1.696 as=1.696 pd=12.28 ps=12.28  $ half of bit 2
xp1 plate1 band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches xp2

* bit 0
xc0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64  $ one step, trimmed below a quarter of bit 2 for its larger residue share
xm0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.93 l=0.15 nf=1 ad=0.8497 as=0.8497 pd=6.44 ps=6.44  $ half of bit 1
xp0 plate0 band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches xp2

* wire load
* floorplan: 10.5 x 26 um under its stage, the plates stacked with their switches beside them
cw_node node vss 8.1f  $ 3 terminals, 26 um
cw_plate2 plate2 vss 6.7f  $ 3 terminals, 20.5 um
cw_band2 band2 vss 2.1f  $ 2 terminals, 4 um
cw_plate1 plate1 vss 5.4f  $ 3 terminals, 15 um
cw_band1 band1 vss 2.1f  $ 2 terminals, 4 um
cw_plate0 plate0 vss 4.4f  $ 3 terminals, 11 um
cw_band0 band0 vss 2.1f  $ 2 terminals, 4 um
.ends bands
