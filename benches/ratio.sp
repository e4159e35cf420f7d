Lentick ratio step bench
*@setup
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.param tclk={1/fclk}
.param tref={1/fref}

* supplies, ramped from zero as in the divider bench
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vdiv vdd_div 0 pwl(0 0 {tramp} {vdd})
vbuf vdd_buf 0 pwl(0 0 {tramp} {vdd})

* tile clock, a sine squared by two inverters
vclk clksine vss sin({vdd/2} {vdd/2} {fclk})
xprep clkpre clksine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpren clkpre clksine vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp clk clkpre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn clk clkpre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_clkpre clkpre vss 3.2f  $ 4 terminals, 4.3 um
croute_clk clk vss 25.1f

* reference, delayed by tshift, squared the same way
vref refsine vss sin({vdd/2} {vdd/2} {fref} 0 0 {-360*fref*tshift})
xrefp refpre refsine vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn refpre refsine vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefdp ref refpre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefdn ref refpre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_refpre refpre vss 3.2f  $ 4 terminals, 4.3 um
croute_ref ref vss 25.1f

* ratio register, kit flip-flops on the inverted reference
* the register is held at 0111 through power-up, so the divider runs at 7 from the start whatever the reference
* phase, and every run of a corner shares the same feedback edges up to its first step.
vrst rstsrc vss pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rstsrc rstb 1k
xrefinv ref vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_2
cw_refb refb vss 11.4f  $ 5 pins, 35 um along the register row
vword3 word3 vss pwl(0 0 {tword1} 0 {tword1+100p} {vdd} {tword2} {vdd} {tword2+100p} 0)
vword0 word0 vss pwl(0 0 {tramp} {vdd} {tword1} {vdd} {tword1+100p} 0 {tword2} 0 {tword2+100p} {vdd})
xbit3 refb word3 rstb vss vss vdd vdd n3 sky130_fd_sc_hd__dfrtp_1
xbit2 refb word0 rstb vss vss vdd vdd n2 sky130_fd_sc_hd__dfstp_1
xbit1 refb word0 rstb vss vss vdd vdd n1 sky130_fd_sc_hd__dfstp_1
xbit0 refb word0 rstb vss vss vdd vdd n0 sky130_fd_sc_hd__dfstp_1
croute_n3 n3 vss 25.1f
croute_n2 n2 vss 25.1f
croute_n1 n1 vss 25.1f
croute_n0 n0 vss 25.1f

* divider, with the pfd's feedback flip-flop as its load
xdiv vdd_div vss clk n3 n2 n1 n0 fb tspc_div
croute_fb fb vss 25.1f
xfbpin fb vdd vdd vss vss vdd vdd fbq sky130_fd_sc_hd__dfrtp_1

* output buffer, enabled
ven ensrc vss pwl(0 0 {tramp} {vdd})
ren ensrc en 1k
xbuf vdd_buf vss clk en out outbuf
cload out vss 200f

* a coarser step limit miscounts the divider (cycles of 13 to 23 at tt with a tenth of the clock period), so the
* limit stays at a fiftieth as in the divider bench
.options klu bypass=1
.save v(clk) v(fb) v(ref) v(n3) v(n2) v(n1) v(n0) v(xdiv.ld)
.tran {tclk/50} {tstop} 0 {tclk/50}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ratio.dat v(clk) v(fb) v(ref) v(n3) v(n2) v(n1) v(n0) v(xdiv.ld)
.endc

.end
