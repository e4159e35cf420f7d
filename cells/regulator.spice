.subckt regulator vdd vss en vctrl pbias vreg
* enable
xmi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic inverter, minimum
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic inverter, minimum

* tail bias from pbias
xpb nb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of the pbias device, 10 ua
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the nbias device
xnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ 100 ua tail, ten times xnb

* input pair and mirror
xm1 mirror vreg tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ lvt and wide, leaves the tail 0.1 v or more at 0.70 v
xm2 gate vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ matches xm1
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ lvt, keeps the pair saturated at 1.30 v from 1.71 v
xm4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm3

* pass device and compensation
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 nf=30 ad=22.47 as=22.47 pd=164 ps=164  $ lvt, 1.4 ma across 0.41 v at slow and 2.0 ma at fast
xcc0 vdd gate sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ with xcc1 1.3 pf, dominant pole at the gate, holds the gate to vdd against ripple
xcc1 vdd gate sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ matches xcc0

* off state
xoff1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the pass device off
xoff2 vreg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls vreg to vss when off
xoff3 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, removes the tail current

* wire load
cw_enb enb vss 1.6f
cw_en en vss 1.2f
cw_nb nb vss 2.0f
cw_tail tail vss 1.2f
cw_mirror mirror vss 1.6f
cw_gate gate vss 2.4f
.ends regulator
