model bench: pump up and down currents against vctrl at one code
*@setup

* supplies and held levels
vsupply vdd 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}

* bias, enable and code bits through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
ren high en 1k
xbias vdd vss en nbias pbias bias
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

* Each pump reaches the swept vctrl through its own zero-volt source, which reads its output current. One pump
* holds up on and the other down on, with the pfd's outputs as fixed levels.
vcontrol vsweep 0 {vmid}
vup vsweep upout 0
vdown vsweep downout 0
xup vdd vss high vss vss high high icp4 icp3 icp2 icp1 icp0 nbias upout pump
xdown vdd vss vss high high vss high icp4 icp3 icp2 icp1 icp0 nbias downout pump

* top-level wire
cw_nbias nbias vss 25.1f

* half a step past the end, so that rounding in the sweep's running sum cannot drop the last point
.dc vcontrol {vfrom} {vto + 0.5 * vstep} {vstep}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
* up current leaves the pump into vctrl, down current enters it
let iup = -i(vup)
let idown = i(vdown)
wrdata pump.dat iup idown
.endc
.end
