Lentick TSPC divider and output buffer bench
*@setup

.param tclk={1/fclk}
.param tstop={tramp+cycles*tclk}

* supplies, ramped from zero
* the divider's dynamic nodes have no DC path while the clock stands still, so an operating point with the supply up
* costs gmin and source stepping (half a minute a run at slow). every source starts at zero instead, so the divider
* powers up in the run.
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vdiv vdd_div 0 pwl(0 0 {tramp} {vdd})
vbuf vdd_buf 0 pwl(0 0 {tramp} {vdd})

* tile clock
* a sine squared by two inverters gives real edges without the four breakpoints a cycle of a pulse source
vclk clksine vss sin({vdd/2} {vdd/2} {fclk})
xprep clkpre clksine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the driver, to square the sine
xpren clkpre clksine vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp clk clkpre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn clk clkpre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_clkpre clkpre vss 3.2f  $ 4 terminals, 4.3 um
croute_clk clk vss 25.1f

* ratio bits
vn3 nsrc3 vss pwl(0 0 {tramp} {vdd*(floor(ratio/8)-2*floor(ratio/16))})
vn2 nsrc2 vss pwl(0 0 {tramp} {vdd*(floor(ratio/4)-2*floor(ratio/8))})
vn1 nsrc1 vss pwl(0 0 {tramp} {vdd*(floor(ratio/2)-2*floor(ratio/4))})
vn0 nsrc0 vss pwl(0 0 {tramp} {vdd*(floor(ratio)-2*floor(ratio/2))})
rn3 nsrc3 n3 1k
rn2 nsrc2 n2 1k
rn1 nsrc1 n1 1k
rn0 nsrc0 n0 1k

* divider into the pfd, whose reference input is held low
xdiv vdd_div vss clk n3 n2 n1 n0 fb tspc_div
croute_fb fb vss 25.1f
xpfd vdd vss vss fb up upb dn dnb pfd

* output buffer, enabled
ven ensrc vss pwl(0 0 {tramp} {vdd})
ren ensrc en 1k
xbuf vdd_buf vss clk en out outbuf
cload out vss 200f

* bypass reuses a device's last evaluation while its terminals move less than the tolerances. it cuts a quarter of
* the run time and moved no edge by more than 2 ps at fast, against a 1.5 ns clock whose edges are counted.
.options klu bypass=1
.tran {tclk/50} {tstop} 0 {tclk/50}

.control
run
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(clk) v(fb) v(out)
.endc

.end
