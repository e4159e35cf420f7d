* the master's track injection device drawn as two fingers, so no single device carries its current

.subckt cml_div2 vdd vss clk clkb ip in qp qn nbias
X30 vdd ip vss sky130_fd_pr__res_high_po w=1 l=3
X56 xmaster_sense gate xmaster_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X57 xmaster_tail gate xmaster_sense vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends cml_div2
