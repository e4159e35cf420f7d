model bench: one preset step of the loop filter, Vmid to Vhi, with the pump parked on vctrl
*@setup

vdd vdd 0 {vdd}

* bias and the parked pump
vben benr 0 {vdd}
rben benr ben 1k
xbias vdd 0 ben nbias pbias bias
vpen penr 0 0
rpen penr pen 1k
vup upr 0 0
rup upr up 1k
vupb upbr 0 {vdd}
rupb upbr upb 1k
vdn dnr 0 0
rdn dnr dn 1k
vdnb dnbr 0 {vdd}
rdnb dnbr dnb 1k
vicp4 icp4r 0 0
ricp4 icp4r icp4 1k
vicp3 icp3r 0 {vdd}
ricp3 icp3r icp3 1k
vicp2 icp2r 0 0
ricp2 icp2r icp2 1k
vicp1 icp1r 0 0
ricp1 icp1r icp1 1k
vicp0 icp0r 0 0
ricp0 icp0r icp0 1k
xpump vdd 0 up upb dn dnb pen icp4 icp3 icp2 icp1 icp0 nbias vctrl pump

* regulator input stand-in and top-level wire
xreg 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire vctrl 0 25.1f

* presets: Vmid, then Vhi at tstep
vp1 p1r 0 {vdd}
rp1 p1r preset1 1k
vp0 p0r 0 pwl(0 0 {tstep} 0 {tstep + 0.1n} {vdd})
rp0 p0r preset0 1k
xfilt vdd 0 vctrl preset1 preset0 filter

.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata preset.dat v(vctrl) v(xfilt.c1top)
.endc
.end
