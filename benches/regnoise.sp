regnoise bench: noise on vreg from the bias and regulator, the ring as its mean load and vctrl held by the filter
*@setup

* the header selects KLU, which breaks .noise
.options sparse

* supplies; vsupply is the noise run's input source
vsupply vdd 0 dc {vdd} ac 1
vground vss 0 0

* enable through 1 kohm
venable ens 0 {vdd}
ren ens en 1k noisy=0

* vctrl at its lock level through a coil that is open over the swept band, and the filter as the loop leaves it;
* the filter's own noise belongs to the loop's budget
vcontrol vctrls 0 {vctrl}
lcontrol vctrls vctrl 1meg
rfilter vctrl c1top {rfilter} noisy=0
cfilter1 c1top vss {cfilter1}
cfilter2 vctrl vss {cfilter2}

* bias and regulator
xbias vdd vss en nbias pbias bias
xregulator vdd vss en vctrl pbias vreg regulator

* the ring as its mean load at the lock point: the slope of its current against vreg as a noiseless conductance,
* the rest as a current, and its switched capacitance
vsense vreg vring 0
gring vring vss vring vss {gring}
iring vring vss dc {irest}
cring vring vss {cring}

* wire load as in the vco bench
cw_nbias nbias vss 25.1f
cw_pbias pbias vss 25.1f
cw_vctrl vctrl vss 25.1f

* from 1 khz, so that the model bench can integrate the jitter from 10 khz
.noise v(vreg) vsupply dec 20 1e3 1e8 1

.control
set num_threads=1
op
let op_vreg = v(vreg)
let op_load = i(vsense)
let op_vctrl = v(vctrl)
let op_supply = -i(vsupply)
print op_vreg op_load op_vctrl op_supply
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat all
.endc
.end
