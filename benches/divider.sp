Lentick TSPC divider and output buffer bench
*@setup

.param tclk={1/fclk}
.param tsettle={36*tclk}
.param tstop={tsettle+9.5*ratio*tclk}

* supplies
vsup vdd 0 {vdd}
vss vss 0 0
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}

* tile clock
vclk clkin vss pulse(0 {vdd} {tclk/4} 60p 60p {tclk/2-60p} {tclk})
xdrvp clk clkin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn clk clkin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
croute_clk clk vss 10f

* ratio bits
vn3 nsrc3 vss {vdd*(floor(ratio/8)-2*floor(ratio/16))}
vn2 nsrc2 vss {vdd*(floor(ratio/4)-2*floor(ratio/8))}
vn1 nsrc1 vss {vdd*(floor(ratio/2)-2*floor(ratio/4))}
vn0 nsrc0 vss {vdd*(floor(ratio)-2*floor(ratio/2))}
rn3 nsrc3 n3 1k
rn2 nsrc2 n2 1k
rn1 nsrc1 n1 1k
rn0 nsrc0 n0 1k

* divider into the pfd, whose reference input is held low
xdiv vdd_div vss clk n3 n2 n1 n0 fb tspc_div
croute_fb fb vss 10f
xpfd vdd vss vss fb up upb dn dnb pfd

* output buffer, enabled
ven ensrc vss {vdd}
ren ensrc en 1k
xbuf vdd_buf vss clk en out outbuf
cload out vss 200f

* the ratio register can take two cycles to agree after power-up, so the first 36 clk cycles are not written
.tran {tclk/60} {tstop} {tsettle} {tclk/60}

.control
run
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(clk) v(fb) v(out)
.endc

.end
