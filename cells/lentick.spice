* lentick loop top level

.subckt lentick vdd vss ref en pumpen outen band2 band1 band0 icp4 icp3 icp2 icp1 icp0 n3 n2 n1 n0
+ preset1 preset0 clkout fb vctrl late

* bias and control voltage
xbias vdd vss en nbias pbias bias
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss up upb dn dnb pumpen icp4 icp3 icp2 icp1 icp0 nbias vctrl pump
xdetect vdd vss ref up dn late pulse_detector
xfilter vdd vss vctrl preset1 preset0 filter
xregulator vdd vss en vctrl pbias vreg regulator

* oscillator
xring vreg vss b0 b1 b2 b3 b4 b5 ring
* ring buffers beside the ring core, on the ring's supply: b4 and b5 drive the divider on clk and clkb, the other two
* pairs drive dummies loaded like it, so that every ring node carries the same buffer input and route
xbuffer0 vreg vss b0 b1 dummy0p dummy0n ring_buffer
xbuffer1 vreg vss b2 b3 dummy1p dummy1n ring_buffer
xbuffer2 vreg vss b4 b5 clk clkb ring_buffer
xload0p dummy0p vss sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41  $ 25.8 ff, the extracted divider's clock input (20.8 ff at 1.2 ghz, tt) and its route
xload0n dummy0n vss sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41  $ matches xload0p
xload1p dummy1p vss sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41  $ matches xload0p
xload1n dummy1n vss sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41  $ matches xload0p
xband0 vreg vss b0 band2 band1 band0 bands
xband1 vreg vss b1 band2 band1 band0 bands
xband2 vreg vss b2 band2 band1 band0 bands
xband3 vreg vss b3 band2 band1 band0 bands
xband4 vreg vss b4 band2 band1 band0 bands
xband5 vreg vss b5 band2 band1 band0 bands

* dividers and output
xdiv vdd vss clk clkb ip in qp qn nbias cml_div2
xconvi vdd vss ip in tile nbias cml2cmos
xconvq vdd vss qp qn tileq nbias cml2cmos
xtspc vdd vss tile n3 n2 n1 n0 fb tspc_div
xout vdd vss tile outen clkout outbuf

* wire load
cw_nbias nbias vss 25.1f
cw_pbias pbias vss 25.1f
cw_up up vss 25.1f
cw_upb upb vss 25.1f
cw_dn dn vss 25.1f
cw_dnb dnb vss 25.1f
cw_vctrl vctrl vss 25.1f
cw_ref ref vss 25.1f
cw_fb fb vss 25.1f
cw_late late vss 25.1f
cw_b0 b0 vss 1.3f
cw_b1 b1 vss 1.3f
cw_b2 b2 vss 1.3f
cw_b3 b3 vss 1.3f
cw_b4 b4 vss 1.3f
cw_b5 b5 vss 1.3f
cw_clk clk vss 5.0f
cw_clkb clkb vss 5.0f
cw_ip ip vss 5.0f
cw_in in vss 5.0f
cw_qp qp vss 5.0f
cw_qn qn vss 5.0f
cw_tile tile vss 25.1f
cw_tileq tileq vss 25.1f
.ends lentick
