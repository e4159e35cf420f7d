model bench: regulator from vctrl to vreg in small signal, with the ring and its bands as the load
*@setup

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* enable and band bits through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
venable ens 0 {vdd}
ren ens en 1k
vband2 band2s 0 {vdd * bit(band, 2)}
vband1 band1s 0 {vdd * bit(band, 1)}
vband0 band0s 0 {vdd * bit(band, 0)}
rband2 band2s band2 1k
rband1 band1s band1 1k
rband0 band0s band0 1k

* control voltage at the Vmid tap, the ac source of the run
vcontrol vctrl 0 dc {vmid} ac 1

* oscillator as in the loop
* The ring sits at its operating point, where it draws about a third of its mean current in oscillation. A dc sink
* beside it, set after a first operating point, brings the regulator's load to the mean current that the ring draws
* at this band and vctrl (iring), so the pass device and the ota run at their working current.
xbias vdd vss en nbias pbias bias
xregulator vdd vss en vctrl pbias vreg regulator
vsense vreg vring 0
iextra vreg vss dc 0
* the target current as a voltage, which the control section can read
vtarget target 0 {iring}
rtarget target 0 1meg
xring vring vss b0 b1 b2 b3 b4 b5 ring
* ring buffers beside the ring core, on the ring's supply: b4 and b5 drive the divider on clk and clkb, the other two
* pairs drive dummies loaded like it, so that every ring node carries the same buffer input and route
xbuffer0 vring vss b0 b1 dummy0p dummy0n ring_buffer
xbuffer1 vring vss b2 b3 dummy1p dummy1n ring_buffer
xbuffer2 vring vss b4 b5 clk clkb ring_buffer
xload0p dummy0p vss sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41  $ 25.8 ff, the extracted divider's clock input (20.8 ff at 1.2 ghz, tt) and its route
xload0n dummy0n vss sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41  $ matches xload0p
xload1p dummy1p vss sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41  $ matches xload0p
xload1n dummy1n vss sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41  $ matches xload0p
xbank0 vring vss b0 band2 band1 band0 bands
xbank1 vring vss b1 band2 band1 band0 bands
xbank2 vring vss b2 band2 band1 band0 bands
xbank3 vring vss b3 band2 band1 band0 bands
xbank4 vring vss b4 band2 band1 band0 bands
xbank5 vring vss b5 band2 band1 band0 bands

* ring load
xdiv vdd vss clk clkb ip in qp qn nbias cml_div2
xci vdd vss ip in ci nbias cml2cmos
xcq vdd vss qp qn cq nbias cml2cmos

* wire load between blocks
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
cw_ci ci vss 25.1f
cw_cq cq vss 25.1f
cw_nbias nbias vss 25.1f
cw_pbias pbias vss 25.1f
cw_vctrl vctrl vss 25.1f

.ac dec 20 1e4 1e10

.control
set num_threads=1
op
let extra = v(target) - i(vsense)
let extra_ma = extra * 1e3
print extra_ma
alter iextra dc = $&extra
op
let vreg_v = v(vreg)
print vreg_v
run
set wr_singlescale
set wr_vecnames
let re = real(v(vreg))
let im = imag(v(vreg))
wrdata regulator.dat re im
.endc
.end
