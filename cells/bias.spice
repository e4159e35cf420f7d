.subckt bias vdd vss en nbias pbias

* enable inverter, minimum size
xmei enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpei enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier, 10 uA per branch
xm1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the nbias device
xm2 pcore ncore nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ four nbias units, k = 4
xp1 ncore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same device as the pbias reference
xp2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1 nr vss vss sky130_fd_pr__res_high_po w=0.69 l=18 $ length trimmed for 10 uA at tt

* start-up
xps1 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well below the core current
xms1 st ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a full core copy overrides the pull-up
xms2 pcore st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong enough to kick pcore within tens of ns
xms3 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* output branches, copies of the core devices
xp3 nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias reference, 10 uA
xm4 pbias ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pbias reference, 10 uA

* decoupling
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF against kickback from the consumers
xcp vdd pbias sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ same for pbias

* shutdown switches, minimum size
xmo1 ncore enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo1 pcore en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo2 nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo2 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load, devices in netlist order in three snaked rows, n under p, 1.2 um a minimum column, 39 x 50 um
cw_enb enb vss 18.4f  $ 6 terminals, 60.5 um
cw_en en vss 15.6f  $ 4 terminals, 53.8 um
cw_ncore ncore vss 18.6f  $ 7 terminals, 59.4 um
cw_pcore pcore vss 17.1f  $ 7 terminals, 53.3 um
cw_nr nr vss 3.2f  $ 2 terminals, 8.6 um
cw_st st vss 6.6f  $ 4 terminals, 18.0 um
cw_nbias nbias vss 11.1f  $ 5 terminals, 33.7 um
cw_pbias pbias vss 12.5f  $ 5 terminals, 39.3 um
.ends bias
