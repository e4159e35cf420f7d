.subckt filter vdd vss vctrl preset1 preset0

* loop filter
xr vctrl c1top vss sky130_fd_pr__res_high_po w=1.41 l=33.5 $ 8 kohm, the same segment as the pump reference resistor

* C1, nine 5 pF plates
* 45 pF puts the zero near 0.44 MHz at tt. the settling tail of a step follows R C1, and 55 pF left the slow
* corner's worst step at 3.14 us.
xc1a c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1b c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1c c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1d c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1e c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1f c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1g c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1h c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1i c1top vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* C2 is 0.95 pF less the load on vctrl at tt: the regulator's input pairs about 0.7 pF at 10 mhz, the pump
* 10 fF, these switches 3 fF and 39.0 fF of wire (25.1 fF of route, 9.0 fF here and 4.9 fF in the pump). the
* wire grew by 26.2 fF from the 12.8 fF of the per-terminal estimate, so the drawn plate drops from 144 to 118 fF.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* preset decode, minimum-size gates
xi1n p1b preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p p1b preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n p0b preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p p0b preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrln1 release preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrln2 release preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrlp1 release preset1 rls vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrlp2 rls preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xacn active release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled to drive the output switches
xacp active release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn switchp active vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled to drive the output switches
xswp switchp active vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsln1 sello preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsln2 sello p0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslp1 sello preset1 slos vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xslp2 slos p0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmn1 selmid p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmn2 selmid preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsmp1 selmid p1b smids vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsmp2 smids preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshn1 selhi p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshn2 selhi p0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshp1 selhi p1b shis vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xshp2 shis p0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xblon sellob sello vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xblop sellob sello vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbmin selmidb selmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbmip selmidb selmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbhin selhib selhi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbhip selhib selhi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer hold-off, l=2 inverters for a delay of a few ns
* the buffer and ladder stay on for a few ns after release, so the output switches open while the
* buffer still holds c1top. cutting the bias first let the drive node kick c1top by about 2 mV.
xhd1n held1 active vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd1p held1 active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd2n held2 held1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd2p held2 held1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhon1 bufferoff active vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhon2 bufferoff held2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhop1 bufferoff active hos vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhop2 hos held2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhin bufferon bufferoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhip bufferon bufferoff vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ladder, eighteen equal segments of about 5.5 kohm with taps at 7, 10 and 13
xlen ladder bufferoff vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ wide, so its drop moves Vmid by under 1 mV
xl18 ladder l17 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl17 l17 l16 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl16 l16 l15 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl15 l15 l14 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl14 l14 hi vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl13 hi l12 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl12 l12 l11 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl11 l11 mid vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl10 mid l9 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl9 l9 l8 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl8 l8 lo vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl7 lo l6 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl6 l6 l5 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl5 l5 l4 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl4 l4 l3 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl3 l3 l2 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl2 l2 l1 vss sky130_fd_pr__res_high_po w=0.35 l=4.9
xl1 l1 vss vss sky130_fd_pr__res_high_po w=0.35 l=4.9

* tap select, small lvt pass gates into the buffer input
xtln lo sello target vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtlp lo sellob target vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtmn mid selmid target vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtmp mid selmidb target vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthn hi selhi target vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthp hi selhib target vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer bias
* a resistor-fed diode is enough here, because the settling only needs a minimum current and the
* branch is cut in release. the filter has no bias port.
xben bsup bufferoff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small against the 100 kohm resistor
xbr bsup bias vss sky130_fd_pr__res_high_po w=0.35 l=107 $ about 10 uA
xbd bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/40 of the tail
xboff bias bufferoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* preset buffer, about 400 uA while presetting
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93 $ low overdrive keeps it saturated at Vlo
xin1 mirror target tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77 $ wide for weak-inversion gm
xin2 drive c1top tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77 $ senses c1top so the switch drop is inside the loop
xld1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61 $ l=1 for output resistance, lvt for headroom at Vhi
xld2 drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61
xmoff mirror bufferon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* output switches
* each path is two switches in series. in release the middle nodes are parked on the far rail, so the
* switches next to c1top and vctrl see a reverse gate drive and their lvt leakage stays negligible
* while the drive node floats. the switches are small because the buffer senses c1top behind them,
* and small switches inject less charge at release.
xsn1 drive active midn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xsp1 drive switchp midp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xsn2 midn active c1top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xsp2 midp switchp c1top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xsn3 midn active vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 midp switchp vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkn midn bufferon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkp midp bufferoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parking devices, minimum size

* wire load, c1 a 3 x 3 plate array, r, c2 and output switches in a row beside it, the rest in three rows beyond, 259 x 156 um
cw_vctrl vctrl vss 9.0f  $ 4 terminals, 27.5 um
cw_c1top c1top vss 86.9f  $ 13 terminals, 318.7 um
cw_p1b p1b vss 9.1f  $ 6 terminals, 23.6 um
cw_preset1 preset1 vss 6.7f  $ 6 terminals, 14.0 um
cw_p0b p0b vss 9.1f  $ 6 terminals, 23.6 um
cw_preset0 preset0 vss 7.9f  $ 6 terminals, 18.8 um
cw_release release vss 4.7f  $ 5 terminals, 8.0 um
cw_rls rls vss 1.4f  $ 2 terminals, 1.2 um
cw_active active vss 20.2f  $ 11 terminals, 57.3 um
cw_switchp switchp vss 9.7f  $ 5 terminals, 28.0 um
cw_sello sello vss 13.5f  $ 6 terminals, 41.0 um
cw_slos slos vss 1.4f  $ 2 terminals, 1.2 um
cw_selmid selmid vss 11.6f  $ 6 terminals, 33.6 um
cw_smids smids vss 1.4f  $ 2 terminals, 1.2 um
cw_selhi selhi vss 9.8f  $ 6 terminals, 26.2 um
cw_shis shis vss 1.4f  $ 2 terminals, 1.2 um
cw_sellob sellob vss 8.1f  $ 3 terminals, 25.8 um
cw_selmidb selmidb vss 7.1f  $ 3 terminals, 22.0 um
cw_selhib selhib vss 6.2f  $ 3 terminals, 18.2 um
cw_held1 held1 vss 3.3f  $ 4 terminals, 4.9 um
cw_held2 held2 vss 4.0f  $ 4 terminals, 7.5 um
cw_bufferoff bufferoff vss 18.5f  $ 9 terminals, 54.5 um
cw_hos hos vss 1.4f  $ 2 terminals, 1.2 um
cw_bufferon bufferon vss 22.2f  $ 4 terminals, 80.0 um
cw_ladder ladder vss 2.5f  $ 2 terminals, 5.7 um
cw_l17 l17 vss 3.3f  $ 2 terminals, 9.1 um
cw_l16 l16 vss 3.3f  $ 2 terminals, 9.1 um
cw_l15 l15 vss 3.3f  $ 2 terminals, 9.1 um
cw_l14 l14 vss 3.3f  $ 2 terminals, 9.1 um
cw_hi hi vss 10.0f  $ 4 terminals, 31.2 um
cw_l12 l12 vss 3.3f  $ 2 terminals, 9.1 um
cw_l11 l11 vss 3.3f  $ 2 terminals, 9.1 um
cw_mid mid vss 8.4f  $ 4 terminals, 24.9 um
cw_l9 l9 vss 4.1f  $ 2 terminals, 12.3 um
cw_l8 l8 vss 4.1f  $ 2 terminals, 12.3 um
cw_lo lo vss 8.4f  $ 4 terminals, 25.0 um
cw_l6 l6 vss 4.1f  $ 2 terminals, 12.3 um
cw_l5 l5 vss 4.1f  $ 2 terminals, 12.3 um
cw_l4 l4 vss 4.1f  $ 2 terminals, 12.3 um
cw_l3 l3 vss 4.1f  $ 2 terminals, 12.3 um
cw_l2 l2 vss 4.1f  $ 2 terminals, 12.3 um
cw_l1 l1 vss 4.1f  $ 2 terminals, 12.3 um
cw_target target vss 17.2f  $ 7 terminals, 53.7 um
cw_bsup bsup vss 5.8f  $ 2 terminals, 18.7 um
cw_bias bias vss 13.3f  $ 5 terminals, 42.5 um
cw_tail tail vss 9.3f  $ 3 terminals, 30.8 um
cw_mirror mirror vss 15.4f  $ 5 terminals, 50.8 um
cw_drive drive vss 22.5f  $ 4 terminals, 81.1 um
cw_midn midn vss 6.4f  $ 4 terminals, 16.9 um
cw_midp midp vss 6.3f  $ 4 terminals, 16.8 um
.ends filter
