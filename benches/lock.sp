lock bench: the whole loop on transistors from a preset state
*@setup
.include $ROOT/cells/lentick.spice

* supplies
vsupply vdd 0 {vdd}
vdriver vddref 0 {vdd}
vground vss 0 0

* reference through an inverter; reference.sp in the run folder holds its source, whose edges the bench places
.include reference.sp
xrefp ref refsource vddref vddref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref refsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* codes and enables through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
vband2 band2s 0 {vdd * bit(band, 2)}
vband1 band1s 0 {vdd * bit(band, 1)}
vband0 band0s 0 {vdd * bit(band, 0)}
vicp4 icp4s 0 {vdd * bit(icp, 4)}
vicp3 icp3s 0 {vdd * bit(icp, 3)}
vicp2 icp2s 0 {vdd * bit(icp, 2)}
vicp1 icp1s 0 {vdd * bit(icp, 1)}
vicp0 icp0s 0 {vdd * bit(icp, 0)}
vn3 n3s 0 {vdd * bit(ratio, 3)}
vn2 n2s 0 {vdd * bit(ratio, 2)}
vn1 n1s 0 {vdd * bit(ratio, 1)}
vn0 n0s 0 {vdd * bit(ratio, 0)}
venable ens 0 {vdd}
rband2 band2s band2 1k
rband1 band1s band1 1k
rband0 band0s band0 1k
ricp4 icp4s icp4 1k
ricp3 icp3s icp3 1k
ricp2 icp2s icp2 1k
ricp1 icp1s icp1 1k
ricp0 icp0s icp0 1k
rn3 n3s n3 1k
rn2 n2s n2 1k
rn1 n1s n1 1k
rn0 n0s n0 1k
ren ens en 1k
routen ens outen 1k
rpreset1 preset1 vss 1k
rpreset0 preset0 vss 1k

* pump enable, off for the runs that only measure the ring and the dividers
vpumpen pumpens 0 {vdd * pumpon}
rpumpen pumpens pumpen 1k

xdut vdd vss ref en pumpen outen band2 band1 band0 icp4 icp3 icp2 icp1 icp0 n3 n2 n1 n0
+ preset1 preset0 clkout fb vctrl late lentick
cload clkout vss 200f

* released from the preset near the lock voltage, with the pfd held in reset through the operating point and the
* ring kicked; operating_point.sp beside the run folders holds the operating point of a two-step run on the sparse
* solver, so that every run starts with its dividers and latches in the same state and converges in about 6 s
.ic v(vctrl)={vstart} v(xdut.xfilter.c1top)={vinner} v(xdut.vreg)={vreg0} v(xdut.xpfd.rstb)=0
+ v(xdut.b0)=0 v(xdut.b1)={vreg0}
.include ../operating_point.sp

.save v(ref) v(fb) v(clkout) v(vctrl) v(xdut.xfilter.c1top) v(xdut.vreg) v(xdut.clk) v(xdut.tile) v(late) i(vsupply)
+ @r.xdut.xfilter.xr.rbody[i] @c.xdut.xfilter.xc2.c1[i]
+ @m.xdut.xpump.xsu1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpump.xsd1.msky130_fd_pr__nfet_01v8[id]
.tran 10p {tstop} 0 16.6p

.control
run
let isupply = -i(vsupply)
let ifilter = @r.xdut.xfilter.xr.rbody[i] + @c.xdut.xfilter.xc2.c1[i]
* the pump's output: the up switch's channel into vctrl less the down switch's out of it. The regulator's input
* holds part of a cycle's charge on vctrl beyond that cycle, which the filter's branches do not see yet.
let ipump = @m.xdut.xpump.xsu1.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xpump.xsd1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ref) v(fb) v(clkout) v(vctrl) v(xdut.xfilter.c1top) v(xdut.vreg) v(xdut.clk) v(xdut.tile) v(late)
+ isupply ifilter ipump
.endc
.end
