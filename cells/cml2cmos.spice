.subckt cml2cmos vdd vss inp inn out nbias

* input pair with mirror load
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches fully on the 0.8 v cml swing
xm2 amp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches fully on the 0.8 v cml swing
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for the weak pfet, 80 ua at 0.9 v source-gate
xm4 amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for the weak pfet, 80 ua at 0.9 v source-gate
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 15x the bias device, 0.16 ma

* output inverters
xmn1 square amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small against xmp1, sets the first threshold
xmp1 square amp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ raised threshold centres the duty, 49 to 53% over the corners
xmn2 out square vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tspc divider and the output buffer
xmp2 out square vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the tspc divider and the output buffer
.ends cml2cmos
