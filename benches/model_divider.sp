model bench: divider chain from the ring buffer to the feedback output at one ratio
*@setup

.param tin={1/fin}
.param tedge={0.2*tin}
.param tmax={tin/50}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbuffer vbuf 0 {vbuf}

* bias, output enable and ratio bits through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
venable ens 0 {vdd}
ren ens en 1k
routen ens outen 1k
vn3 n3s 0 {vdd * bit(ratio, 3)}
vn2 n2s 0 {vdd * bit(ratio, 2)}
vn1 n1s 0 {vdd * bit(ratio, 1)}
vn0 n0s 0 {vdd * bit(ratio, 0)}
rn3 n3s n3 1k
rn2 n2s n2 1k
rn1 n1s n1 1k
rn0 n0s n0 1k
xbias vdd vss en nbias pbias bias

* complementary ring nodes through 1 kohm
vclockp clkp vss pulse(0 {vbuf} 0 {tedge} {tedge} {0.5*tin-tedge} {tin})
vclockn clkn vss pulse({vbuf} 0 0 {tedge} {tedge} {0.5*tin-tedge} {tin})
rclockp clkp clkin 1k
rclockn clkn clkinb 1k

* ring buffer, divide-by-2, converters, tspc divider and output buffer as in the loop
xbuffer vbuf vss clkin clkinb clk clkb ring_buffer
xdiv vdd vss clk clkb ip in qp qn nbias cml_div2
xconvi vdd vss ip in tile nbias cml2cmos
xconvq vdd vss qp qn tileq nbias cml2cmos
xtspc vdd vss tile n3 n2 n1 n0 fb tspc_div
xout vdd vss tile outen clkout outbuf
cload clkout vss 200f

* top-level wire
cw_clk clk vss 5.0f
cw_clkb clkb vss 5.0f
cw_ip ip vss 5.0f
cw_in in vss 5.0f
cw_qp qp vss 5.0f
cw_qn qn vss 5.0f
cw_tile tile vss 25.1f
cw_tileq tileq vss 25.1f
cw_fb fb vss 25.1f
cw_nbias nbias vss 25.1f
cw_pbias pbias vss 25.1f

.save v(clk) v(tile) v(fb)

* bypass and klu halve the run time; against a run without them the latency moved by 5 ps of 790 ps at tt
.options klu bypass=1
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(clk) v(tile) v(fb)
.endc
.end
