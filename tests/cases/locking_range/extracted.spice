* cml_div2 in the form of Magic's extraction, flat and renumbered, trimmed

.subckt cml_div2 vdd vss clk clkb ip in qp qn nbias
X0 net_105_74_15 vcm vss sky130_fd_pr__res_high_po_0p35 l=12.5
X3 vdd qn vss sky130_fd_pr__res_high_po w=1 l=3
X4 xslave_sense gateb xslave_tail vss sky130_fd_pr__nfet_01v8 ad=2.88 pd=16.72 as=2.88 ps=16.72 w=8 l=0.15
X5 vss nbias xmaster_tail vss sky130_fd_pr__nfet_01v8 ad=1.98 pd=11.36 as=1.98 ps=11.36 w=11 l=1
X15 vdd in vss sky130_fd_pr__res_high_po w=1 l=3
X20 vdd qp vss sky130_fd_pr__res_high_po w=1 l=3
X21 in qn xmaster_sense vss sky130_fd_pr__nfet_01v8 ad=1.08 pd=6.36 as=2.16 ps=12.72 w=6 l=0.15
X24 xmaster_tail gateb xmaster_regen vss sky130_fd_pr__nfet_01v8 ad=2.88 pd=16.72 as=2.88 ps=16.72 w=8 l=0.15
X30 ip vdd vss sky130_fd_pr__res_high_po w=1 l=3
X47 ip vss sky130_fd_pr__cap_mim_m3_1 l=9.17 w=10.9
X56 xmaster_tail gate xmaster_sense vss sky130_fd_pr__nfet_01v8 ad=2.88 pd=16.72 as=2.88 ps=16.72 w=8 l=0.15
X62 gate net_97_74_0_5 vss sky130_fd_pr__res_high_po_0p35 l=20
Cw1 clk gate 2.36549e-15
Cw60 ip vss 9.0055e-15
.ends cml_div2
