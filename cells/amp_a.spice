* Amplifier A and tail array
.subckt amp_a d1 d2s s1 s2 s3 s4 nbias vdd vss

* local bias copies
XMq1 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 10 uA for the pair's tail
XMq2 vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 10 uA for the cascode bias
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, so the tails keep about 0.2 V across them

* sensing pair
XMat at pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87 $ 40 uA, the bias block's copy
XMa1 na1 d1 at at sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ short for the lowest Vsg on a 0.6 V node
XMa2 na2 d2s at at sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMna1 na1 na1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMna2 na2 na2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMx1 na1 na2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ 3/4 of the diode, about four times the differential gain, with the ratio well clear of 1 under mismatch
XMx2 na2 na1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87

* turnaround into the masters
XMta1 pg1 na1 vss vss sky130_fd_pr__nfet_01v8 w=42 l=1 nf=3 ad=8.12 as=8.12 pd=58.16 ps=58.16 $ 60 uA from the diode's 11 uA
XMta2 pg2 na2 vss vss sky130_fd_pr__nfet_01v8 w=42 l=1 nf=3 ad=8.12 as=8.12 pd=58.16 ps=58.16

* cascoded tail masters
XMm1 xm1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=224 l=1 nf=2 ad=48.72 as=48.72 pd=336.9 ps=336.9 $ two tail units of 112/1, moderate inversion
XMm2 xm2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=224 l=1 nf=2 ad=48.72 as=48.72 pd=336.9 ps=336.9
XMmc1 pg1 vcp xm1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=17.4 as=17.4 pd=120.9 ps=120.9 $ 2/5 of a tail cascode, equal source-drain voltages
XMmc2 pg2 vcp xm2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 ad=17.4 as=17.4 pd=120.9 ps=120.9

* tails I1 to I4
XMt1 xt1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=1 nf=5 ad=97.44 as=97.44 pd=673.7 ps=673.7 $ five units, 560 um^2 for the copy budget
XMt3 xt3 pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=1 nf=5 ad=97.44 as=97.44 pd=673.7 ps=673.7
XMt2 xt2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=1 nf=5 ad=97.44 as=97.44 pd=673.7 ps=673.7
XMt4 xt4 pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=1 nf=5 ad=97.44 as=97.44 pd=673.7 ps=673.7
XMtc1 s1 vcp xt1 vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=4 ad=36.25 as=36.25 pd=251.4 ps=251.4 $ wide for a small saturation voltage
XMtc3 s3 vcp xt3 vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=4 ad=36.25 as=36.25 pd=251.4 ps=251.4
XMtc2 s2 vcp xt2 vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=4 ad=36.25 as=36.25 pd=251.4 ps=251.4
XMtc4 s4 vcp xt4 vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=4 ad=36.25 as=36.25 pd=251.4 ps=251.4

* wire estimates
Cw_d1 d1 vss 20f
Cw_d2s d2s vss 20f
Cw_pb pb vss 10f
Cw_vcp vcp vss 60f
Cw_at at vss 10f
Cw_na1 na1 vss 10f
Cw_na2 na2 vss 10f
Cw_pg1 pg1 vss 60f
Cw_pg2 pg2 vss 60f
Cw_xm1 xm1 vss 10f
Cw_xm2 xm2 vss 10f
Cw_xt1 xt1 vss 20f
Cw_xt2 xt2 vss 20f
Cw_xt3 xt3 vss 20f
Cw_xt4 xt4 vss 20f
Cw_s1 s1 vss 40f
Cw_s2 s2 vss 40f
Cw_s3 s3 vss 80f
Cw_s4 s4 vss 80f

.ends amp_a
