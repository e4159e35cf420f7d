model bench: ripple on vctrl from a static phase offset at the lock code, the pump into the filter and the regulator
*@setup

.param period=20n
.param tref=2n
.param ramp=50p
.param tstop={tref + cycles * period}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}

* reference and feedback from identical kit inverters; the feedback source runs `offset` behind the reference
vrefsource refsource 0 pulse({vdd} 0 {tref} {ramp} {ramp} {period/2 - ramp} {period})
vfbsource fbsource 0 pulse({vdd} 0 {tref + offset} {ramp} {ramp} {period/2 - ramp} {period})
xrefp ref refsource vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref refsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp fb fbsource vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias, enables, pump code and released presets through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
ren high en 1k
rpumpen high pumpen 1k
vicp4 icp4s 0 {vdd * bit(icp, 4)}
vicp3 icp3s 0 {vdd * bit(icp, 3)}
vicp2 icp2s 0 {vdd * bit(icp, 2)}
vicp1 icp1s 0 {vdd * bit(icp, 1)}
vicp0 icp0s 0 {vdd * bit(icp, 0)}
ricp4 icp4s icp4 1k
ricp3 icp3s icp3 1k
ricp2 icp2s icp2 1k
ricp1 icp1s icp1 1k
ricp0 icp0s icp0 1k
rpreset1 preset1 vss 1k
rpreset0 preset0 vss 1k

* loop blocks on vctrl; the ring stands in as its mean load at the lock point, vreg over its mean current and its
* switched capacitance, because the ripple is read on vctrl and the ring's own switching would only lengthen the run.
* A current sink in place of the resistor leaves the regulator ringing at about 65 MHz.
xbias vdd vss en nbias pbias bias
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss up upb dn dnb pumpen icp4 icp3 icp2 icp1 icp0 nbias vctrl pump
xfilter vdd vss vctrl preset1 preset0 filter
xregulator vdd vss en vctrl pbias vreg regulator
rring vreg vss {rring}
cring vreg vss {cring}

* top-level wire
cw_ref ref vss 25.1f
cw_fb fb vss 25.1f
cw_up up vss 25.1f
cw_upb upb vss 25.1f
cw_dn dn vss 25.1f
cw_dnb dnb vss 25.1f
cw_nbias nbias vss 25.1f
cw_pbias pbias vss 25.1f
cw_vctrl vctrl vss 25.1f

.ic v(vctrl)={vlock} v(xfilter.c1top)={vlock}
.save v(vctrl)
.tran 5p {tstop} 0 20p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata spur.dat v(vctrl)
.endc
.end
