.subckt regulator vdd vss en vctrl pbias vreg
* enable
xmi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic inverter, minimum
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ logic inverter, minimum

* reference filter
* a pbias copy moves about 30% per volt of vdd, so every copy here takes pbias through a 100 khz low-pass to
* vdd. without it the ripple reached vfix and the tails at -30 db.
xrpf pbias pfilt vss sky130_fd_pr__res_high_po w=0.35 l=400  $ about 390 kohm, gate load only
xcpf vdd pfilt sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ about 3.2 pf
xpb nb pfilt vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of the pbias device, 10 ua
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ wide, so the tail sinks keep a low saturation voltage

* fixed point
* vfix blends a flat branch and a branch that rises with temperature, 1 to 3, so that it rises by 0.07 v at slow,
* 0.10 v at tt and 0.14 v at fast from -40 to 125 c. the rising branch alone over-corrects the ring at slow.
xnv pv nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ 10 ua
xpv pv pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ wide lvt, the copy stays saturated with 0.25 v across it
xpf flat pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ matches xpv, long for output resistance
xrf flat flatmid vss sky130_fd_pr__res_high_po w=0.35 l=8  $ about 8 kohm, sets the flat branch near 1.44 v
xdf flatmid flatmid flatlow vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the nbias device
xdf2 flatlow flatlow vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ weak inversion, its fall with temperature cancels the rise of the bias current
xpr rising pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ matches xpf
xrr rising risingmid vss sky130_fd_pr__res_high_po w=0.35 l=4  $ about 4 kohm, trims the branch to 1.45 v at the top of slow
xdr vss vss risingmid risingmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ narrow lvt diode in strong inversion, rises with temperature and more so at fast
xrbf flat fixraw vss sky130_fd_pr__res_high_po w=0.35 l=300  $ about 300 kohm, weight 3 of 4 to the rising branch
xrbr rising fixraw vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 100 kohm, draws well under 1 ua from either branch
xcf0 fixraw vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pf
xrs fixraw vfix vss sky130_fd_pr__res_high_po w=0.35 l=400  $ about 390 kohm, gate load only
xcf vfix vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ about 4 pf, with xrs a 100 khz pole, vfix ripple -42 to -47 db at 1 mhz

* pair a, vreg against vctrl
* both pairs are degenerated so that neither switches fully at 0.37 v of imbalance, and the loop settles halfway
xm1a fold1 vreg sa1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ lvt, source above the sink's knee at vctrl 0.665 v
xm2a fold2 vctrl sa2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm1a
xra sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kohm, linear past 0.4 v
xs1a sa1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ 20 ua, twice xnb
xs2a sa2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ matches xs1a

* pair b, vreg against vfix
xm1b fold1 vreg sb1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm1a
xm2b fold2 vfix sb2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xm1a
xrb sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ matches xra
xs1b sb1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ matches xs1a
xs2b sb2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ matches xs1a

* folded cascode
* the fold keeps the vfix side's drains near vdd, so the output can pull the pass gate down to 0.3 v
xnp pp nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ 10 ua
xpp pp pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ reference of the fold sources
xnc pc nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ 10 ua
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ narrow, holds the fold nodes 0.2 to 0.35 v below vdd
xf1 fold1 pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ 50 ua, 40 ua to the pairs and 10 ua to the cascode
xf2 fold2 pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ matches xf1
xc1 low1 pc fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ cascode
xc2 gate pc fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ matches xc1
xn1 low1 low1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ output mirror, short for a pole far above the loop's crossover
xn2 gate low1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xn1

* pass device
* the gate is the dominant pole. the miller capacitor compensates in proportion to the pass device's gain, so it
* damps the loop where the device is saturated and leaves the bandwidth where it is in triode at the top of slow.
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 nf=30 ad=22.475 as=22.475 pd=163.99 ps=163.99  $ lvt, 1.5 ma across 0.35 v at the top of slow
xcm vreg gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 60 ff, peaking under 0.5 db at every corner

* off state
xoff1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the pass device off
xoff2 vreg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls vreg to vss when off
xoff3 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, removes the tail and fold currents

* wire load
cw_enb enb vss 1.6f
cw_en en vss 1.2f
cw_pfilt pfilt vss 1.2f
cw_nb nb vss 4.4f
cw_pv pv vss 1.6f
cw_flat flat vss 1.6f
cw_flatmid flatmid vss 1.2f
cw_flatlow flatlow vss 1.2f
cw_rising rising vss 1.6f
cw_risingmid risingmid vss 1.2f
cw_fixraw fixraw vss 1.2f
cw_vfix vfix vss 1.2f
cw_sa1 sa1 vss 1.2f
cw_sa2 sa2 vss 1.2f
cw_sb1 sb1 vss 1.2f
cw_sb2 sb2 vss 1.2f
cw_pp pp vss 2.0f
cw_pc pc vss 2.0f
cw_fold1 fold1 vss 1.6f
cw_fold2 fold2 vss 1.6f
cw_low1 low1 vss 1.6f
cw_gate gate vss 2.0f
.ends regulator
