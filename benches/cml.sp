cml bench: ring buffer, injection-locked divide-by-2 and converters at one input frequency
*@setup

.param tin={1/fin}
.param tedge={0.2*tin}
.param tstop={64*tin}
.param tmax={tin/50}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vbuffer vbuf 0 {vbuf}

* tails' bias, written into the run folder by the bench: the bias block, or a copy of its nbias diode fed a set current
.include bias.sp

* complementary input clock through 1 kohm
vclockp clkp vss pulse(0 {vbuf} 0 {tedge} {tedge} {0.5*tin-tedge} {tin})
vclockn clkn vss pulse({vbuf} 0 0 {tedge} {tedge} {0.5*tin-tedge} {tin})
rclockp clkp clkin 1k
rclockn clkn clkinb 1k

* buffer, divider and converters
xbuffer vbuf vss clkin clkinb clk clkb ring_buffer
xdiv vdd vss clk clkb ip in qp qn nbias cml_div2
xconvi vdd vss ip in ci nbias cml2cmos
xconvq vdd vss qp qn cq nbias cml2cmos

* Each converter drives an inverter pair whose gates stand in for the TSPC divider's and the output buffer's
* clock inputs. The cells themselves made each run several minutes long.
xloadip cil ci vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadin cil ci vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadqp cql cq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadqn cql cq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccil cil vss 5f
ccql cql vss 5f

* routing between blocks
croute_clk clk vss 5.0f
croute_clkb clkb vss 5.0f
croute_ip ip vss 5.0f
croute_in in vss 5.0f
croute_qp qp vss 5.0f
croute_qn qn vss 5.0f
croute_ci ci vss 25.1f
croute_cq cq vss 25.1f

.tran {tmax} {tstop} 0 {tmax}

.control
run
set wr_singlescale
set wr_vecnames
wrdata cml.dat v(clkin) v(clk) v(clkb) v(ci) v(cq)
.endc

.end
