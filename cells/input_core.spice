* Input core
.subckt input_core inp inn s3 s4 d2 d2s nbias vdd vss

* input pair, wells on the sources
XMi1 x1 inp s1 s1 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660 $ shortest L for the lowest Vsg, weak inversion at 140 uA, 3 nV/rtHz
XMi2 x2 inn s2 s2 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660

* bootstrapped drain cascodes
* Through the cascode's DIBL, d2 would move x2 and so Mi2's current by about 1/50 of
* the d2 swing. The Mj pair cancels it by steering current from g2 to g1 as d2 rises.
* Its transconductance comes from its tail, so the cancellation holds when electrode
* offset or signal moves the d2 level (a single NMOS on d2 in weak inversion did not).
XMc1 d1 g1 x1 s1 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660 $ same size as Mi, so its Vsg cancels the replica's
XMc2 d2 g2 x2 s2 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660
XMr1 g1 g1 s1 s1 sky130_fd_pr__pfet_01v8 w=48 l=0.22 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ sets about 0.2 V across Mi, and leaves g1 room for the sink at the common-mode trough
XMr2 g2 g2 s2 s2 sky130_fd_pr__pfet_01v8 w=48 l=0.22 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03
XMk1 g1 vk vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2 $ weak inversion, so it stays saturated with 0.17 V across it at ff 70 C
XMk2 g2 vk vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2
XMj1 g1 d1 jt jt sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ PMOS, so its tail fits above the 0.6 V drain level
XMj2 g2 d2 jt jt sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMjt jt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ 8.5 uA centres the gain over the corners

* mirror load
XMn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=32 ad=191.4 as=191.4 pd=1330 ps=1330 $ wide for a low Vgs, 0.3 V is all that Mi and its cascode get at fs 70 C
XMn2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=32 ad=191.4 as=191.4 pd=1330 ps=1330

* R1, two series groups of eight in parallel
XR1a1 s1 r1m vss sky130_fd_pr__res_high_po_5p73 l=16.3 $ unit shared with R2, 16.3 um of 5.73 um poly, about 1 kOhm
XR1a2 s1 r1m vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1a3 s1 r1m vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1a4 s1 r1m vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1a5 s1 r1m vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1a6 s1 r1m vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1a7 s1 r1m vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1a8 s1 r1m vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1b1 r1m s2 vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1b2 r1m s2 vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1b3 r1m s2 vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1b4 r1m s2 vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1b5 r1m s2 vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1b6 r1m s2 vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1b7 r1m s2 vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR1b8 r1m s2 vss sky130_fd_pr__res_high_po_5p73 l=16.3

* R2, five units in series between the tails I3 and I4
XR2a s3 r2a vss sky130_fd_pr__res_high_po_5p73 l=16.3 $ the R1 unit, so R2/R1 is exactly 20
XR2b r2a r2b vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2c r2b r2c vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2d r2c r2d vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2e r2d s4 vss sky130_fd_pr__res_high_po_5p73 l=16.3

* local bias copies
XMq1 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 10 uA for the pair's tail
XMq2 vcp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 10 uA for the cascode bias
XMkp vk pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 uA, the replica current plus the pair share
XMkd vk vk vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2 $ the sinks' own reference, same size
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

.ends input_core
