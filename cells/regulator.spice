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
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ wide, low saturation voltage
xpt nt pfilt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ four pbias copies, about 32 ua at tt
xnt nt nt ntb vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ pair b sink reference, at the sinks' density
xrntb ntb vss vss sky130_fd_pr__res_high_po w=1.41 l=25  $ 0.23 v at tt, 0.29 v at slow
xpta nta pfilt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ matches xpt
xnta nta nta ntaa vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61  $ pair a sink reference, at the sinks' density
xrnta ntaa vss vss sky130_fd_pr__res_high_po w=1.41 l=4  $ sets pair a's sinks to pair b's current within 3 %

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
xrs fixraw vfix vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 100 kohm, gate load only
xcf vfix vss sky130_fd_pr__cap_mim_m3_1 w=89 l=89  $ about 16 pf, with xrs a 100 khz pole; low impedance, because the wide pair b couples the supply ripple into vfix

* pair a, vreg against vctrl
* both pairs are degenerated so that neither switches fully at 0.44 v of imbalance, and the loop settles halfway.
* every sink has a resistor in its source, so its noise is about that of the resistor and not that of the device.
* pair a's sinks keep only 0.05 v of it, because sa2 sits lowest at the bottom of the window.
xm1a fold1 vreg sa1 vss sky130_fd_pr__nfet_01v8_lvt w=900 l=0.35 nf=90 ad=134.85 as=134.85 pd=957 ps=957  $ 500 ua, wide for a low vgs, so that pair a's sinks stay saturated at the bottom of the window
xm2a fold2 vctrl sa2 vss sky130_fd_pr__nfet_01v8_lvt w=900 l=0.35 nf=90 ad=134.85 as=134.85 pd=957 ps=957  $ matches xm1a, about 0.7 pf on vctrl at 10 mhz
xra sa1 sa2 vss sky130_fd_pr__res_high_po w=2.26 l=6  $ about 1.2 kohm, i r 0.6 v at tt and 0.8 v at slow
xs1a sa1 nta ta1 vss sky130_fd_pr__nfet_01v8 w=1440 l=1 nf=144 ad=209.8 as=209.8 pd=1482 ps=1482  $ 500 ua at tt, wide for a low knee at vctrl 0.665 v
xrta1 ta1 vss vss sky130_fd_pr__res_high_po w=12.4 l=2  $ about 100 ohm, 0.05 v, all that sa2 leaves at the bottom of the window
xs2a sa2 nta ta2 vss sky130_fd_pr__nfet_01v8 w=1440 l=1 nf=144 ad=209.8 as=209.8 pd=1482 ps=1482  $ matches xs1a
xrta2 ta2 vss vss sky130_fd_pr__res_high_po w=12.4 l=2  $ matches xrta1

* pair b, vreg against vfix
xm1b fold1 vreg sb1 vss sky130_fd_pr__nfet_01v8_lvt w=900 l=0.35 nf=90 ad=134.85 as=134.85 pd=957 ps=957  $ matches xm1a
xm2b fold2 vfix sb2 vss sky130_fd_pr__nfet_01v8_lvt w=900 l=0.35 nf=90 ad=134.85 as=134.85 pd=957 ps=957  $ matches xm1a
xrb sb1 sb2 vss sky130_fd_pr__res_high_po w=2.26 l=6  $ matches xra
xs1b sb1 nt tb1 vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=36 ad=53.65 as=53.65 pd=380.7 ps=380.7  $ 490 ua at tt, its noise is mostly that of xrtb1
xrtb1 tb1 vss vss sky130_fd_pr__res_high_po w=2.61 l=2  $ about 480 ohm
xs2b sb2 nt tb2 vss sky130_fd_pr__nfet_01v8 w=360 l=1 nf=36 ad=53.65 as=53.65 pd=380.7 ps=380.7  $ matches xs1b
xrtb2 tb2 vss vss sky130_fd_pr__res_high_po w=2.61 l=2  $ matches xrtb1

* folded cascode
* the fold keeps the vfix side's drains near vdd, so the output can pull the pass gate down to 0.3 v
xnp pp nt npr vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ copy of xnt
xrnp npr vss vss sky130_fd_pr__res_high_po w=1.41 l=25  $ matches xrntb
xpp pp pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=43 l=1 nf=1 ad=12.47 as=12.47 pd=86.58 ps=86.58  $ reference of the fold sources
xnc pc nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ 10 ua
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ narrow, holds the fold nodes 0.2 to 0.3 v below vdd
xrpc pc pcf vss sky130_fd_pr__res_high_po w=0.35 l=100  $ about 100 kohm, gate load only
xcpc vdd pcf sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pf with xrpc, a pole near 1 mhz
xf1 fold1 pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1560 l=1 nf=156 ad=227.7 as=227.7 pd=1616 ps=1616  $ 1.06 ma at tt, 40 to 65 ua of it to the cascode
xf2 fold2 pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1560 l=1 nf=156 ad=227.7 as=227.7 pd=1616 ps=1616  $ matches xf1
xc1 low1 pcf fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=30.45 as=30.45 pd=216.1 ps=216.1  $ cascode, wide for a fold pole above the loop
xc2 gate pcf fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=20 ad=30.45 as=30.45 pd=216.1 ps=216.1  $ matches xc1
xn1 low1 low1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ output mirror, long for flicker, knee under 0.25 v at slow
xn2 gate low1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ matches xn1

* pass device
* the gate is the dominant pole, set by the capacitor to vdd and the miller capacitor together. above about 200 mhz
* the pairs' source capacitance bypasses their degeneration, and a miller capacitor alone then left 2 to 4 db of
* peaking.
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=60 ad=44.22 as=44.22 pd=322.7 ps=322.7  $ lvt, 2.9 ma across 0.33 v at the top of slow, twice the old ring's
xcm vreg gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 0.2 pf
xcg vdd gate sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ about 5 pf, keeps peaking under 0.5 db with the faster pairs

* off state
xoff1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds the pass device off
xoff2 vreg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls vreg to vss when off
xoff5 nta enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, removes the tails of pair a
xoff4 nt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, removes the tails of pair b and the fold current
xoff3 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, removes the bias of vfix and the cascode

* wire load
* floorplan: 290 x 250 um, fold sources, pass device and its capacitors on top, then the input pairs, the sinks and the bias strip, the vfix capacitor at the bottom right
cw_enb enb vss 71.5f  $ 6 terminals, 272 um
cw_en en vss 62.8f  $ 3 terminals, 244 um
cw_pfilt pfilt vss 100.5f  $ 5 terminals, 390 um
cw_nb nb vss 103.6f  $ 6 terminals, 400 um
cw_nt nt vss 73.2f  $ 7 terminals, 277 um
cw_nta nta vss 56.6f  $ 6 terminals, 213 um
cw_ntb ntb vss 13.9f  $ 2 terminals, 51 um
cw_ntaa ntaa vss 10.1f  $ 2 terminals, 36 um
cw_npr npr vss 13.9f  $ 2 terminals, 51 um
cw_pcf pcf vss 68.4f  $ 4 terminals, 264 um
cw_pv pv vss 20.2f  $ 5 terminals, 70 um
cw_flat flat vss 28.4f  $ 3 terminals, 107 um
cw_flatmid flatmid vss 5.6f  $ 3 terminals, 16 um
cw_flatlow flatlow vss 8.6f  $ 3 terminals, 28 um
cw_rising rising vss 28.2f  $ 3 terminals, 106 um
cw_risingmid risingmid vss 3.8f  $ 2 terminals, 11 um
cw_fixraw fixraw vss 29.2f  $ 4 terminals, 108 um
cw_vfix vfix vss 94.2f  $ 3 terminals, 369 um
cw_sa1 sa1 vss 41.0f  $ 3 terminals, 157 um
cw_sa2 sa2 vss 50.0f  $ 3 terminals, 193 um
cw_sb1 sb1 vss 43.5f  $ 3 terminals, 167 um
cw_sb2 sb2 vss 45.0f  $ 3 terminals, 173 um
cw_ta1 ta1 vss 29.9f  $ 2 terminals, 115 um
cw_ta2 ta2 vss 29.9f  $ 2 terminals, 115 um
cw_tb1 tb1 vss 16.4f  $ 2 terminals, 61 um
cw_tb2 tb2 vss 16.4f  $ 2 terminals, 61 um
cw_pp pp vss 83.0f  $ 5 terminals, 320 um
cw_pc pc vss 10.7f  $ 4 terminals, 34 um
cw_fold1 fold1 vss 52.8f  $ 4 terminals, 202 um
cw_fold2 fold2 vss 52.8f  $ 4 terminals, 202 um
cw_low1 low1 vss 15.4f  $ 4 terminals, 53 um
cw_gate gate vss 56.4f  $ 6 terminals, 212 um
.ends regulator
