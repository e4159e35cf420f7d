* the master's positive load drawn as two segments in series

.subckt cml_div2 vdd vss clk clkb ip in qp qn nbias
X30 vdd net_1 vss sky130_fd_pr__res_high_po w=1 l=1.5
X31 net_1 ip vss sky130_fd_pr__res_high_po w=1 l=1.5
X56 xmaster_sense gate xmaster_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
.ends cml_div2
