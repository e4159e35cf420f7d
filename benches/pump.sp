pump bench: pfd, pump and filter at lock, charge per reference cycle against the feedback offset
*@setup

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* reference and feedback sources, written by the bench into the run folder
.include edges.sp

* the lock bench's reference inverter, and a feedback inverter sized as the TSPC divider's output stage
xrefp ref refsource vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref refsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp fb fbsource vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfbn fb fbsource vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enables and pump code through 1 kohm, presets released
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
vhigh high 0 {vdd}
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

* the loop top level's blocks around vctrl
xbias vdd vss en nbias pbias bias
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss up upb dn dnb pumpen icp4 icp3 icp2 icp1 icp0 nbias vctrl pump
xdetect vdd vss ref up dn late pulse_detector
xfilter vdd vss vctrl preset1 preset0 filter

* regulator input stand-in
xreg vss vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top-level wire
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

* vctrl and the filter's inner node start at the tap, with the pfd held in reset through the operating point
.param tap=0
.param vstart={tap == 0 ? vtap0 : tap == 1 ? vtap1 : vtap2}
.ic v(vctrl)={vstart} v(xfilter.c1top)={vstart} v(xpfd.rstb)=0

* the net charge of a cycle is a small difference of two large pulses, so the truncation error is held with trtol=1
* and reltol=1e-4, and not with the step limit. at tt samples 1, 8 and 12 (wire loads of the fitted rule) this put the
* zero-charge offsets within 0.6 ps of 5 ps steps at the default tolerances, with every point within 1 ps of its line,
* in about a quarter of the time. trtol=1 alone was up to 4.8 ps off and bent the line by up to 6.8 ps.
.options klu trtol=1 reltol=1e-4
.save v(ref) v(fb) v(vctrl) @r.xfilter.xr.rbody[i] @c.xfilter.xc2.c1[i]
.tran 10p {tstop} 0 {tmax}

* one run for each tap, the same mismatch sample in all of them
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0
while k lt 3
  alterparam tap = $&k
  reset
  run
  let ifilter = @r.xfilter.xr.rbody[i] + @c.xfilter.xc2.c1[i]
  set k = $&k
  wrdata pump_{$k}.dat v(ref) v(fb) v(vctrl) ifilter
  destroy all
  let k = k + 1
end
.endc
.end
