ringnoise bench: current noise of the ring's devices into one held node, at twelve bias points of a cycle
*@setup

* the header selects KLU, which breaks .noise
.options sparse

* band bits straight from sources, so that the bank's switch gates add no noise of their own
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
vground vss 0 0
vband2 band2 0 {vdd * bit(band, 2)}
vband1 band1 0 {vdd * bit(band, 1)}
vband0 band0 0 {vdd * bit(band, 0)}

* every ring node and vreg held at bias point 0 (b<node>_<point>, vreg_<point>); vsupply is the noise run's input
* source
vsupply vreg 0 dc {vreg_0} ac 1
vhold0 b0 0 {b0_0}
vhold1 b1 0 {b1_0}
vhold2 b2 0 {b2_0}
vhold3 b3 0 {b3_0}
vhold4 b4 0 {b4_0}
vhold5 b5 0 {b5_0}

* the twelve points for the loop below, which steps them in one run to save eleven loads of the models
.csparam hold0_0=b0_0 hold0_1=b0_1 hold0_2=b0_2 hold0_3=b0_3 hold0_4=b0_4 hold0_5=b0_5
+ hold0_6=b0_6 hold0_7=b0_7 hold0_8=b0_8 hold0_9=b0_9 hold0_10=b0_10 hold0_11=b0_11
.csparam hold1_0=b1_0 hold1_1=b1_1 hold1_2=b1_2 hold1_3=b1_3 hold1_4=b1_4 hold1_5=b1_5
+ hold1_6=b1_6 hold1_7=b1_7 hold1_8=b1_8 hold1_9=b1_9 hold1_10=b1_10 hold1_11=b1_11
.csparam hold2_0=b2_0 hold2_1=b2_1 hold2_2=b2_2 hold2_3=b2_3 hold2_4=b2_4 hold2_5=b2_5
+ hold2_6=b2_6 hold2_7=b2_7 hold2_8=b2_8 hold2_9=b2_9 hold2_10=b2_10 hold2_11=b2_11
.csparam hold3_0=b3_0 hold3_1=b3_1 hold3_2=b3_2 hold3_3=b3_3 hold3_4=b3_4 hold3_5=b3_5
+ hold3_6=b3_6 hold3_7=b3_7 hold3_8=b3_8 hold3_9=b3_9 hold3_10=b3_10 hold3_11=b3_11
.csparam hold4_0=b4_0 hold4_1=b4_1 hold4_2=b4_2 hold4_3=b4_3 hold4_4=b4_4 hold4_5=b4_5
+ hold4_6=b4_6 hold4_7=b4_7 hold4_8=b4_8 hold4_9=b4_9 hold4_10=b4_10 hold4_11=b4_11
.csparam hold5_0=b5_0 hold5_1=b5_1 hold5_2=b5_2 hold5_3=b5_3 hold5_4=b5_4 hold5_5=b5_5
+ hold5_6=b5_6 hold5_7=b5_7 hold5_8=b5_8 hold5_9=b5_9 hold5_10=b5_10 hold5_11=b5_11
.csparam holdvreg_0=vreg_0 holdvreg_1=vreg_1 holdvreg_2=vreg_2 holdvreg_3=vreg_3 holdvreg_4=vreg_4 holdvreg_5=vreg_5
+ holdvreg_6=vreg_6 holdvreg_7=vreg_7 holdvreg_8=vreg_8 holdvreg_9=vreg_9 holdvreg_10=vreg_10 holdvreg_11=vreg_11

* ring and band banks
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

* wire load as in the vco bench, less the routes on held nodes; the divider is left off, since no current of its
* devices reaches a held ring node
cw_clk clk vss 5.0f
cw_clkb clkb vss 5.0f

* the current in the source that holds the sensed node, as a voltage: unit gain on that source, none on the others
hsense0 sense1 vss vhold0 {node == 0 ? 1 : 0}
hsense1 sense2 sense1 vhold1 {node == 1 ? 1 : 0}
hsense2 sense3 sense2 vhold2 {node == 2 ? 1 : 0}
hsense3 sense4 sense3 vhold3 {node == 3 ? 1 : 0}
hsense4 sense5 sense4 vhold4 {node == 4 ? 1 : 0}
hsense5 sense sense5 vhold5 {node == 5 ? 1 : 0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set suffix = .dat
let point = 0
while point < 12
  alter @vsupply[dc] = holdvreg_$&point
  alter @vhold0[dc] = hold0_$&point
  alter @vhold1[dc] = hold1_$&point
  alter @vhold2[dc] = hold2_$&point
  alter @vhold3[dc] = hold3_$&point
  alter @vhold4[dc] = hold4_$&point
  alter @vhold5[dc] = hold5_$&point
  noise v(sense) vsupply dec 20 1e3 1e8 1
  setplot noise1
  set file = "noise$&point$suffix"
  wrdata $file all
  * the next point's plots take the same names
  destroy all
  let point = point + 1
end
.endc
.end
