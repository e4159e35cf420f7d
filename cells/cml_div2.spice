.subckt cml_div2_latch vdd vss dp dn qp qn track hold nbias

* loads
xrp vdd qp vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.36 kohm, 0.8 v swing at the tail current
xrn vdd qn vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.36 kohm, 0.8 v swing at the tail current
xcp qp vss sky130_fd_pr__cap_mim_m3_1 w=5.96 l=16.77 $ 200 ff, tall to fit beside the tail, sets the self-oscillation with the drawn wiring and the load resistor
xcn qn vss sky130_fd_pr__cap_mim_m3_1 w=5.96 l=16.77 $ 200 ff, tall to fit beside the tail, sets the self-oscillation with the drawn wiring and the load resistor

* sense and regeneration pairs
xms1 qn dp sense vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87 $ wider than the regeneration pair, for a fast track phase
xms2 qp dn sense vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87 $ wider than the regeneration pair, for a fast track phase
xmr1 qn qp regen vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds state at fast and 125 c on a 0.7 v buffer swing
xmr2 qp qn regen vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds state at fast and 125 c on a 0.7 v buffer swing

* injection pair and tail
xmc1 sense track tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small gate load on the ring buffer, still steers fully at 0.7 v swing
xmc2 regen hold tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small gate load on the ring buffer, still steers fully at 0.7 v swing
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=110 l=1 nf=10 ad=17.54 as=17.54 pd=124.2 ps=124.2 $ 55x the bias device, 0.55 ma
.ends cml_div2_latch

.subckt cml_div2 vdd vss clk clkb ip in qp qn nbias

* master and slave
xmaster vdd vss qn qp ip in gate gateb nbias cml_div2_latch
xslave vdd vss ip in qp qn gateb gate nbias cml_div2_latch

* injection coupling
* the ring buffer swings with vreg (0.7 to 1.3 v), so it is coupled through capacitors and the gates are
* biased from a replica. the shared tail source then holds the dc current at any buffer swing.
xcc1 clk gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, about 0.7 of the swing reaches the gates
xcc2 clkb gateb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, about 0.7 of the swing reaches the gates
xrb1 vcm gate vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm, high-pass corner near 40 mhz
xrb2 vcm gateb vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm, high-pass corner near 40 mhz

* gate bias replica
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=80 $ about 8 ua into the replica
xmrep vcm vcm replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode drop tracks the injection devices
xrrep replica vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ lifts vcm so that the tail source stays saturated
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, holds vcm against the gate currents
.ends cml_div2
