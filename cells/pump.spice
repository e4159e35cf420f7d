.subckt pump_reference_ota vdd vss inp inn out nbias en
xtail tail nbias tailen vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 7.5 uA from nbias
xten tailen en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so the tail keeps its headroom
xin1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for low gm, see below
xin2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xld1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard vt puts the mirror near ng, which keeps the offset under 1 mV
xld2 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* wire load, devices in netlist order in two snaked rows, n under p, 1.2 um a minimum column, 10 x 10 um
cw_tail tail vss 4.7f  $ 3 terminals, 12.4 um
cw_tailen tailen vss 1.8f  $ 2 terminals, 2.9 um
cw_en en vss 2.9f  $ 2 terminals, 7.5 um
cw_mirror mirror vss 6.0f  $ 5 terminals, 13.2 um
cw_out out vss 2.7f  $ 2 terminals, 6.4 um
.ends pump_reference_ota

.subckt pump_buffer vdd vss inp inn out nbias en
xtail tail nbias tailen vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA from nbias
xten tailen en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so the tail keeps its headroom
xin1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail in saturation at 0.70 V input
xin2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ lvt keeps the pair out of triode at 1.30 V input
xld2 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xoff mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* wire load, devices in netlist order in two snaked rows, n under p, 1.2 um a minimum column, 6 x 13 um
cw_tail tail vss 2.7f  $ 3 terminals, 4.5 um
cw_tailen tailen vss 1.5f  $ 2 terminals, 1.6 um
cw_en en vss 2.7f  $ 2 terminals, 6.5 um
cw_mirror mirror vss 5.5f  $ 5 terminals, 11.4 um
cw_out out vss 3.5f  $ 2 terminals, 9.8 um
.ends pump_buffer

.subckt pump vdd vss up upb dn dnb en icp4 icp3 icp2 icp1 icp0 nbias vctrl

* enable inverter, minimum size
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipn enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* half supply, two equal resistors of about 160 kohm
xhen half_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ wide, so its drop moves the half supply by under 0.5 mV
xrh1 half_top half vss sky130_fd_pr__res_high_po w=0.35 l=170
xrh2 half vss vss sky130_fd_pr__res_high_po w=0.35 l=170

* reference resistor, nine segments identical to the filter resistor
* the loop holds rref at vdd/2, so the unit current is vdd/90 divided by the filter resistance and
* Icp times R tracks the supply only.
xref1 vdd ref1 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xref6 ref5 ref6 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xref7 ref6 ref7 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xref8 ref7 ref8 vss sky130_fd_pr__res_high_po w=1.41 l=33.5
xref9 ref8 rref vss sky130_fd_pr__res_high_po w=1.41 l=33.5

* reference loop
* the reference ota runs on 7.5 uA with a long input pair. a faster ota put the loop crossover above
* the pole of the 72 kohm reference resistor and the loop oscillated.
xota1 vdd vss rref half ng nbias en pump_reference_ota
xnref rref ng vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ five units, 12.5 uA
xngoff ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xnfeed pg ng vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45 $ four down units feed the up mirror
xpdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ four up units
xpgoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* code enables, minimum-size nand and inverter per bit
xc4n1 eb4 icp4 c4s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4n2 c4s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4p1 eb4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4p2 eb4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4n3 e4 eb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4p3 e4 eb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n1 eb3 icp3 c3s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n2 c3s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3p1 eb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3p2 eb3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3n3 e3 eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p3 e3 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2n1 eb2 icp2 c2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2n2 c2s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2p1 eb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2p2 eb2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2n3 e2 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p3 e2 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n1 eb1 icp1 c1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n2 c1s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1p1 eb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1p2 eb1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n3 e1 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p3 e1 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0n1 eb0 icp0 c0s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0n2 c0s en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0p1 eb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0p2 eb0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc0n3 e0 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0p3 e0 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias gates per bit, minimum-size pass gates and pull-offs
xg4pn pg e4 pg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4pp pg eb4 pg4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4po pg4 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4nn ng e4 ng4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4np ng eb4 ng4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4no ng4 eb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3pn pg e3 pg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3pp pg eb3 pg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3po pg3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3nn ng e3 ng3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3np ng eb3 ng3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3no ng3 eb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2pn pg e2 pg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2pp pg eb2 pg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2po pg2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2nn ng e2 ng2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2np ng eb2 ng2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2no ng2 eb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1pn pg e1 pg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1pp pg eb1 pg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1po pg1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1nn ng e1 ng1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1np ng eb1 ng1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1no ng1 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0pn pg e0 pg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0pp pg eb0 pg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0po pg0 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0nn ng e0 ng0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0np ng eb0 ng0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0no ng0 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up sources, units of w=10 l=2 at 2.5 uA in weak inversion for headroom at 1.71 V and 1.30 V
xu4 upsrc pg4 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
xu3 upsrc pg3 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61
xu2 upsrc pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xu1 upsrc pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xu0 upsrc pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* down sinks, units of w=3 l=3 at 2.5 uA, long for output resistance
xd4 dnsrc ng4 vss vss sky130_fd_pr__nfet_01v8 w=48 l=3 nf=16 ad=7.395 as=7.395 pd=55.93 ps=55.93
xd3 dnsrc ng3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=8 ad=3.915 as=3.915 pd=29.61 ps=29.61
xd2 dnsrc ng2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45
xd1 dnsrc ng1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xd0 dnsrc ng0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* switch drive
* every switch gate sits one gate behind its pfd output, so up and down keep matched timing and en
* can hold all four switches off. the nor pull-ups are doubled for the series stack.
xgu1 upgate up gus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgu2 gus en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgu3 upgate up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgu4 upgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgv1 updump upb gvs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgv2 gvs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgv3 updump upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgv4 updump en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgd1 dngate dnb gds vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd2 gds enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd3 dngate dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgd4 dngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xge1 dndump dn ges vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xge2 ges enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xge3 dndump dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xge4 dndump enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering switches
xsu1 upsrc upgate vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drain on vctrl, drop under 0.15 V at 77.5 uA
xsu2 upsrc updump dump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd1 vctrl dngate dnsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drain on vctrl
xsd2 dump dndump dnsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off-state clamps, minimum size
* with en low the source nodes are parked on the far rail, so both vctrl switches see a reverse gate
* drive. left floating, they leaked about 0.7 nA into vctrl at 125 C.
xclu upsrc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcld dnsrc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump buffer
xota2 vdd vss vctrl dump dump nbias en pump_buffer
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF holds dump through unequal up and down pulses

* wire load, devices in six snaked rows, n under p, ota pins at their centres, 94 x 90 um
* the up and down switches are drawn as mirror images, so each pair of their nets takes the longer span of the two
cw_enb enb vss 32.1f  $ 9 terminals, 108.8 um
cw_en en vss 40.6f  $ 18 terminals, 123.8 um
cw_half_top half_top vss 2.1f  $ 2 terminals, 4.3 um
cw_half half vss 9.6f  $ 2 terminals, 34.0 um
cw_ref1 ref1 vss 1.1f  $ 2 terminals, 0.2 um
cw_ref2 ref2 vss 1.1f  $ 2 terminals, 0.2 um
cw_ref3 ref3 vss 8.4f  $ 2 terminals, 29.2 um
cw_ref4 ref4 vss 6.4f  $ 2 terminals, 21.4 um
cw_ref5 ref5 vss 6.4f  $ 2 terminals, 21.4 um
cw_ref6 ref6 vss 6.4f  $ 2 terminals, 21.4 um
cw_ref7 ref7 vss 6.4f  $ 2 terminals, 21.4 um
cw_ref8 ref8 vss 6.4f  $ 2 terminals, 21.4 um
cw_rref rref vss 9.9f  $ 2 terminals, 35.3 um
cw_ng ng vss 30.6f  $ 13 terminals, 94.5 um
cw_nbias nbias vss 14.8f  $ route between instances, 59.1 um
cw_pg pg vss 26.3f  $ 14 terminals, 75.0 um
cw_eb4 eb4 vss 13.2f  $ 8 terminals, 35.6 um
cw_icp4 icp4 vss 1.7f  $ 2 terminals, 2.4 um
cw_c4s c4s vss 1.4f  $ 2 terminals, 1.2 um
cw_e4 e4 vss 10.1f  $ 5 terminals, 29.6 um
cw_eb3 eb3 vss 12.9f  $ 8 terminals, 34.4 um
cw_icp3 icp3 vss 1.7f  $ 2 terminals, 2.4 um
cw_c3s c3s vss 1.4f  $ 2 terminals, 1.2 um
cw_e3 e3 vss 9.8f  $ 5 terminals, 28.4 um
cw_eb2 eb2 vss 12.6f  $ 8 terminals, 33.2 um
cw_icp2 icp2 vss 1.7f  $ 2 terminals, 2.4 um
cw_c2s c2s vss 1.4f  $ 2 terminals, 1.2 um
cw_e2 e2 vss 9.5f  $ 5 terminals, 27.2 um
cw_eb1 eb1 vss 12.3f  $ 8 terminals, 32.0 um
cw_icp1 icp1 vss 1.7f  $ 2 terminals, 2.4 um
cw_c1s c1s vss 1.4f  $ 2 terminals, 1.2 um
cw_e1 e1 vss 9.2f  $ 5 terminals, 26.0 um
cw_eb0 eb0 vss 12.0f  $ 8 terminals, 30.8 um
cw_icp0 icp0 vss 1.7f  $ 2 terminals, 2.4 um
cw_c0s c0s vss 1.4f  $ 2 terminals, 1.2 um
cw_e0 e0 vss 8.9f  $ 5 terminals, 24.8 um
cw_pg4 pg4 vss 8.6f  $ 4 terminals, 25.9 um
cw_ng4 ng4 vss 17.0f  $ 4 terminals, 59.4 um
cw_pg3 pg3 vss 13.9f  $ 4 terminals, 46.7 um
cw_ng3 ng3 vss 10.2f  $ 4 terminals, 32.2 um
cw_pg2 pg2 vss 19.0f  $ 4 terminals, 67.3 um
cw_ng2 ng2 vss 12.5f  $ 4 terminals, 41.5 um
cw_pg1 pg1 vss 22.3f  $ 4 terminals, 80.3 um
cw_ng1 ng1 vss 11.8f  $ 4 terminals, 38.6 um
cw_pg0 pg0 vss 24.6f  $ 4 terminals, 89.4 um
cw_ng0 ng0 vss 14.5f  $ 4 terminals, 49.2 um
cw_upsrc upsrc vss 22.9f  $ 8 terminals, 74.2 um
cw_dnsrc dnsrc vss 22.9f  $ 8 terminals, 74.2 um, as upsrc
cw_upgate upgate vss 7.3f  $ 4 terminals, 20.7 um
cw_up up vss 1.9f  $ 2 terminals, 3.2 um
cw_gus gus vss 1.4f  $ 2 terminals, 1.2 um
cw_updump updump vss 6.4f  $ 4 terminals, 17.1 um
cw_upb upb vss 1.9f  $ 2 terminals, 3.2 um
cw_gvs gvs vss 1.4f  $ 2 terminals, 1.2 um
cw_dngate dngate vss 7.3f  $ 4 terminals, 20.7 um, as upgate
cw_dnb dnb vss 1.9f  $ 2 terminals, 3.2 um
cw_gds gds vss 1.4f  $ 2 terminals, 1.2 um
cw_dndump dndump vss 6.4f  $ 4 terminals, 17.1 um, as updump
cw_dn dn vss 1.9f  $ 2 terminals, 3.2 um
cw_ges ges vss 1.4f  $ 2 terminals, 1.2 um
cw_vctrl vctrl vss 4.9f  $ 2 terminals, 15.3 um
cw_dump dump vss 12.3f  $ 3 terminals, 42.6 um
.ends pump
