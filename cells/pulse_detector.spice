.subckt pulse_detector vdd vss ref up dn late

* local complements of up and dn, minimum size to keep the pfd load light
xiun upb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiup upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xidn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference delay
xran refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on ref
xrap refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn refd refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, most of the hold delay
xrbp refd refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrcn refdb refd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrcp refdb refd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrkn refbuf refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the wide precharge gate, so ref sees one small inverter
xrkp refbuf refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* precharge of sense
* sense is restored only between the falling ref edge and the delayed one, so an early feedback pulse that starts
* while ref is still low is integrated in full.
xpa charge refbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, sense is full within the hold window at fast
xpb sense refdb charge vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* difference integrator
* each series pair conducts only while one pfd output is high and the other is still low, so sense loses charge for
* the up-down difference and not for the common reset width.
xr sense drain vss sky130_fd_pr__res_high_po w=0.69 l=18 $ 9 kohm, with the capacitor sets the threshold, and the res and cap corners move it as they move the filter
xc sense vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 ff, large against the switch junctions
xsua drain up upmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm a pair against the resistor, light on up and dn
xsub upmid dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsda drain dn dnmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdb dnmid upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold inverter and gain
xtn senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on sense
xtp senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switching point near half supply
xgan sensed senseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two more stages so the latch never sees a mid-level set
xgap sensed senseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgbn hit sensed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbp hit sensed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set-reset latch, reset while the delayed ref is low
* the reset follows ref through the delay, so late stays valid for about 1 ns after ref falls (0.77 ns at fast) and
* an early pulse that crossed the threshold before ref rose sets late once the reset lifts.
xl1n flag refdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2n flag flagb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1p flagm refdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width for the series pair
xl2p flag flagb flagm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl3n flagb hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4n flagb flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3p flagbm hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl4p flagb flag flagbm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer for the logic's input and route
xo1n lateb flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1p lateb flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo2n late lateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ double width for about 20 ff of route
xo2p late lateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire load, devices in netlist order in three snaked rows, n under p, 1.2 um a minimum column, 15 x 24 um
cw_upb upb vss 6.0f  $ 3 terminals, 17.7 um
cw_up up vss 6.9f  $ 3 terminals, 21.3 um
cw_dnb dnb vss 6.3f  $ 3 terminals, 18.9 um
cw_dn dn vss 6.0f  $ 3 terminals, 17.7 um
cw_refb refb vss 5.1f  $ 6 terminals, 7.8 um
cw_ref ref vss 1.6f  $ 2 terminals, 2.0 um
cw_refd refd vss 3.1f  $ 4 terminals, 3.9 um
cw_refdb refdb vss 10.3f  $ 5 terminals, 30.4 um
cw_refbuf refbuf vss 2.6f  $ 3 terminals, 3.9 um
cw_charge charge vss 1.4f  $ 2 terminals, 1.2 um
cw_sense sense vss 8.9f  $ 5 terminals, 25.0 um
cw_drain drain vss 7.7f  $ 3 terminals, 24.2 um
cw_upmid upmid vss 1.4f  $ 2 terminals, 1.2 um
cw_dnmid dnmid vss 1.4f  $ 2 terminals, 1.2 um
cw_senseb senseb vss 3.0f  $ 4 terminals, 3.3 um
cw_sensed sensed vss 2.9f  $ 4 terminals, 3.2 um
cw_hit hit vss 5.7f  $ 4 terminals, 14.1 um
cw_flag flag vss 6.6f  $ 7 terminals, 11.6 um
cw_flagb flagb vss 5.0f  $ 5 terminals, 9.2 um
cw_flagm flagm vss 1.4f  $ 2 terminals, 1.2 um
cw_flagbm flagbm vss 1.8f  $ 2 terminals, 3.0 um
cw_lateb lateb vss 3.4f  $ 4 terminals, 5.3 um
cw_late late vss 1.7f  $ 2 terminals, 2.7 um
.ends pulse_detector
