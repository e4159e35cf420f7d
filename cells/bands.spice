.subckt bands vreg vss node band2 band1 band0
* bit 2
xc2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75  $ four steps once the open-plate residue is counted
xm2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on-resistance a small fraction of a period with xc2
xp2 plate2 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak lvt pull-up, keeps an open plate near vreg and above ground

* bit 1
xc1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68  $ two steps
xm1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of bit 2
xp1 plate1 band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches xp2

* bit 0
xc0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2.03  $ one step, 6 to 10% of ring frequency
xm0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of bit 1
xp0 plate0 band0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches xp2

* wire load
cw_node node vss 1.2f
cw_plate2 plate2 vss 1.2f
cw_band2 band2 vss 0.8f
cw_plate1 plate1 vss 1.2f
cw_band1 band1 vss 0.8f
cw_plate0 plate0 vss 1.2f
cw_band0 band0 vss 0.8f
.ends bands
