settle run: transistor bias, pfd, pump, filter and regulator around the fitted oscillator
*@setup
.include $ROOT/benches/behavioural/fitted_oscillator.spice

* supplies
vsupply vdd 0 {vdd}
vdriver vddref 0 {vdd}
vground vss 0 0

* reference through an inverter, first rising edge at tref
vreference refsource 0 pulse({vdd} 0 {tref} 60p 60p 9.94n 20n)
xrefp ref refsource vddref vddref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref refsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* codes and enables through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
vicp4 icp4s 0 {vdd * bit(icp, 4)}
vicp3 icp3s 0 {vdd * bit(icp, 3)}
vicp2 icp2s 0 {vdd * bit(icp, 2)}
vicp1 icp1s 0 {vdd * bit(icp, 1)}
vicp0 icp0s 0 {vdd * bit(icp, 0)}
venable ens 0 {vdd}
ricp4 icp4s icp4 1k
ricp3 icp3s icp3 1k
ricp2 icp2s icp2 1k
ricp1 icp1s icp1 1k
ricp0 icp0s icp0 1k
ren ens en 1k
rpumpen ens pumpen 1k
rpreset1 preset1 vss 1k
rpreset0 preset0 vss 1k

* transistor part of the loop, wired as in the loop top level
xbias vdd vss en nbias pbias bias
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss up upb dn dnb pumpen icp4 icp3 icp2 icp1 icp0 nbias vctrl pump
xfilter vdd vss vctrl preset1 preset0 filter
xregulator vdd vss en vctrl pbias vreg regulator

xosc vdd vss vreg fb slip fitted_oscillator vfit={vfit} lf0={lf0} lf1={lf1} lf2={lf2} i0={i0} i1={i1} i2={i2}
+ cring={cring} fnominal={fnominal} ratio={ratio2} lag={lag} sharpness={sharpness}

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

* released from the preset near the lock voltage, with the pfd held in reset through the operating point
.ic v(vctrl)={vstart} v(xfilter.c1top)={vstart} v(vreg)={vreg0} v(slip)={slip0} v(xpfd.rstb)=0

.save v(ref) v(fb) v(vctrl) v(xfilter.c1top) v(vreg) v(slip)
* a tight truncation tolerance, so that the pfd pulses and feedback edges are resolved with a long step between
.options trtol=1
* the sparse solver, because KLU takes about 26 newton iterations a time point on the regulator's wide pairs here
.options sparse
.tran 10p {tstop} 0 {tmax}

.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref) v(fb) v(vctrl) v(xfilter.c1top) v(vreg) v(slip)
.endc
.end
