.subckt bands vreg vss node band2 band1 band0
* bit 2
xc2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=6.64 l=6.64  $ four steps of ring period once the open-plate residue is counted
xm2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87  $ on-resistance a small fraction of a period with xc2
xp2 plate2 band2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak lvt pull-up, keeps an open plate near vreg and above ground

* bit 1
xc1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=4.72 l=4.72  $ two steps
xm1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half of bit 2
xp1 plate1 band1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches xp2

* bit 0
xc0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32  $ one step, trimmed below a quarter of bit 2 for its larger residue share
xm0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half of bit 1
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
