model bench: small-signal impedance of vctrl with every block of the loop that touches it
*@setup

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vhigh high 0 {vdd}

* enables, pump code and band bits through 1 kohm; the filter is released and the pfd's outputs hold both
* switches off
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
vband2 band2s 0 {vdd * bit(band, 2)}
vband1 band1s 0 {vdd * bit(band, 1)}
vband0 band0s 0 {vdd * bit(band, 0)}
rband2 band2s band2 1k
rband1 band1s band1 1k
rband0 band0s band0 1k
rpreset1 preset1 vss 1k
rpreset0 preset0 vss 1k
rup up vss 1k
rupb high upb 1k
rdn dn vss 1k
rdnb high dnb 1k

* vctrl held at the Vmid tap in dc through rhold, and driven by a unit ac current
vhold held 0 {vmid}
rhold held vctrl {rhold}
iprobe 0 vctrl dc 0 ac 1

* blocks on vctrl, as in the loop
xbias vdd vss en nbias pbias bias
xpump vdd vss up upb dn dnb pumpen icp4 icp3 icp2 icp1 icp0 nbias vctrl pump
xfilter vdd vss vctrl preset1 preset0 filter
xregulator vdd vss en vctrl pbias vreg regulator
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
xbank0 vreg vss b0 band2 band1 band0 bands
xbank1 vreg vss b1 band2 band1 band0 bands
xbank2 vreg vss b2 band2 band1 band0 bands
xbank3 vreg vss b3 band2 band1 band0 bands
xbank4 vreg vss b4 band2 band1 band0 bands
xbank5 vreg vss b5 band2 band1 band0 bands

* top-level wire
cw_vctrl vctrl vss 25.1f
cw_nbias nbias vss 25.1f
cw_pbias pbias vss 25.1f
cw_up up vss 25.1f
cw_upb upb vss 25.1f
cw_dn dn vss 25.1f
cw_dnb dnb vss 25.1f

.ac dec 10 1e4 1e10

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let re = real(v(vctrl))
let im = imag(v(vctrl))
wrdata vctrl.dat re im
.endc
.end
