ripple bench: regulator, ring and band bank with a 1 MHz ripple on the supply
*@setup

* the run settles and then holds `periods` ripple periods
.param fripple = 1e6
.param tstop = {settle + periods / fripple}
.param tmax = {1 / (50 * fhigh)}

* supply behind 1 ohm, the resistance of the tile's supply grid, so the block's own current shows on vdd
vsupply vsource 0 dc {vdd} sin({vdd} {ripple} {fripple} 0 0 0)
rsupply vsource vdd 1
vground vss 0 0

* enable, control voltage and band bits through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
venable ens 0 {vdd}
ren ens en 1k
vcontrol vctrls 0 {vctrl}
rcontrol vctrls vctrl 1k
vband2 band2s 0 {vdd * bit(band, 2)}
vband1 band1s 0 {vdd * bit(band, 1)}
vband0 band0s 0 {vdd * bit(band, 0)}
rband2 band2s band2 1k
rband1 band1s band1 1k
rband0 band0s band0 1k

* oscillator
xbias vdd vss en nbias pbias bias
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
cw_band2 band2 vss 25.1f
cw_band1 band1 vss 25.1f
cw_band0 band0 vss 25.1f

.ic v(vctrl)={vctrl} v(b0)=0 v(b1)={0.5 * vdd}

.save v(clk) v(vreg) v(vdd)
.tran 5p {tstop} 0 {tmax}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(clk) v(vreg) v(vdd)
.endc
.end
