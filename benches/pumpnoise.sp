pumpnoise bench: noise on vctrl from the bias, the pump with up and down both on, and the filter
*@setup

* the header selects KLU, which breaks .noise
.options sparse

* supplies; vsupply is the noise run's input source
vsupply vdd 0 dc {vdd} ac 1
vground vss 0 0
vhigh high 0 {vdd}

* enable and code bits through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
ren high en 1k noisy=0
vicp4 icp4s 0 {vdd * bit(icp, 4)}
vicp3 icp3s 0 {vdd * bit(icp, 3)}
vicp2 icp2s 0 {vdd * bit(icp, 2)}
vicp1 icp1s 0 {vdd * bit(icp, 1)}
vicp0 icp0s 0 {vdd * bit(icp, 0)}
ricp4 icp4s icp4 1k noisy=0
ricp3 icp3s icp3 1k noisy=0
ricp2 icp2s icp2 1k noisy=0
ricp1 icp1s icp1 1k noisy=0
ricp0 icp0s icp0 1k noisy=0

* vctrl at its lock level through a coil that is open over the swept band
vcontrol vctrls 0 {vctrl}
lcontrol vctrls vctrl 1meg

* bias, and the pump with the pfd's outputs as levels that hold up and down on together, as the reset pulse does
xbias vdd vss en nbias pbias bias
xpump vdd vss high vss high vss high icp4 icp3 icp2 icp1 icp0 nbias vctrl pump

* the filter, released
xfilter vdd vss vctrl vss vss filter

* The regulator's input pair is most of the capacitance on vctrl, so the regulator is here with the ring as its
* mean load, as in the regulator's noise run. Its own devices reach vctrl through that pair and are counted in
* that run, which has the same filter on vctrl.
xregulator vdd vss en vctrl pbias vreg regulator
gring vreg vss vreg vss {gring}
iring vreg vss dc {irest}
cring vreg vss {cring}

* wire load as in the vco bench
cw_nbias nbias vss 25.1f
cw_pbias pbias vss 25.1f
cw_vctrl vctrl vss 25.1f

.noise v(vctrl) vsupply dec 20 1e3 1e8 1

.control
set num_threads=1
op
let op_vctrl = v(vctrl)
let op_vreg = v(vreg)
let op_mismatch = i(vcontrol)
print op_vctrl op_vreg op_mismatch
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat all
.endc
.end
