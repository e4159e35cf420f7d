* cml_div2 as the schematic writes it, trimmed to the master latch and the gate bias

.subckt cml_div2_latch vdd vss dp dn qp qn track hold nbias
xrp vdd qp vss sky130_fd_pr__res_high_po w=1 l=3 $ load
xrn vdd qn vss sky130_fd_pr__res_high_po w=1 l=3
xms1 qn dp sense vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
xms2 qp dn sense vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
xmc1 sense track tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ nf=1 ad=2.32 as=2.32
xmc2 regen hold tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=110 l=1 nf=10
.ends cml_div2_latch

.subckt cml_div2 vdd vss clk clkb ip in qp qn nbias
xmaster vdd vss qn qp ip in gate gateb nbias cml_div2_latch
xslave vdd vss ip in qp qn gateb gate nbias cml_div2_latch
xcc1 clk gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrb1 vcm gate vss sky130_fd_pr__res_high_po w=0.35 l=60
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=80
.ends cml_div2
