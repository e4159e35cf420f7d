locking range: cml divide-by-2 injected with complementary sine waves of set amplitude
*@setup

.param tin={1/fin}
.param tstop={200*tin}
.param tmax={tin/50}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias
venable ens 0 {vdd}
renable ens en 1k
xbias vdd vss en nbias pbias bias

* injection through 1 kohm, amplitude ainj at each clock pin
vinjectp injp vss sin(0.5 {ainj} {fin})
vinjectn injn vss sin(0.5 {-ainj} {fin})
rinjectp injp clk 1k
rinjectn injn clkb 1k

* divider and its converters
xdiv vdd vss clk clkb ip in qp qn nbias cml_div2
xconvi vdd vss ip in ci nbias cml2cmos
xconvq vdd vss qp qn cq nbias cml2cmos
cci ci vss 20f
ccq cq vss 20f

* routing between blocks
croute_clk clk vss 10f
croute_clkb clkb vss 10f
croute_ip ip vss 10f
croute_in in vss 10f
croute_qp qp vss 10f
croute_qn qn vss 10f

* probes, placed by locking-range from the cml_div2 in the netlist
.save v(injp) v(ip) v(in) @m.xdiv.$INJECTION_DEVICE.msky130_fd_pr__nfet_01v8[id]

* start off balance, so that the divider also oscillates with no injection
.ic v(ip)={vdd-0.2} v(in)={vdd-0.6}

.tran {tmax} {tstop} 0 {tmax}

.control
run
let output = v(ip) - v(in)
let itail = @m.xdiv.$INJECTION_DEVICE.msky130_fd_pr__nfet_01v8[id]
let rload = @r.xdiv.$LOAD_RESISTOR.rbody[r] + @r.xdiv.$LOAD_RESISTOR.rhead[r]
set wr_singlescale
set wr_vecnames
wrdata locking.dat v(injp) output itail
print rload > load.txt
.endc

.end
