* Input transconductor
.subckt gm_in inp inn s1 s2 d1 d2 nbias vss

* input pair, wells on the sources
XMi1 x1 inp s1 s1 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660 $ shortest L for the lowest Vsg, weak inversion at 140 uA, 3 nV/rtHz
XMi2 x2 inn s2 s2 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660

* bootstrapped drain cascodes
* Mj1/Mj2 add a little replica current that rises with the drain node. Through the
* cascode's DIBL the drain would otherwise move x1/x2, and so Mi's Vsg, by about 1/50
* of the d2 swing. This term, not the loop gain, set the gain error.
XMc1 d1 g1 x1 s1 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660 $ same size as Mi, so its Vsg cancels the replica's
XMc2 d2 g2 x2 s2 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660
XMr1 g1 g1 s1 s1 sky130_fd_pr__pfet_01v8 w=32 l=0.22 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ 0.22 um sets about 0.2 V across Mi; 7 um^2 of gate keeps its offset, which CMRR feels, near 2 mV
XMr2 g2 g2 s2 s2 sky130_fd_pr__pfet_01v8 w=32 l=0.22 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMk1 g1 nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 nf=2 ad=3.915 as=3.915 pd=27.87 ps=27.87 $ 10 uA from the bias line, never from the stage's own current; L = 4 for a low output conductance, since g1 follows the common mode
XMk2 g2 nbias vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 nf=2 ad=3.915 as=3.915 pd=27.87 ps=27.87
XMj1 g1 d1 vss vss sky130_fd_pr__nfet_01v8 w=29 l=2 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ 29 um centres the gain over the five corners, 40 um ran 2% high at ff
XMj2 g2 d2 vss vss sky130_fd_pr__nfet_01v8 w=29 l=2 ad=8.41 as=8.41 pd=58.58 ps=58.58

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

* loop A compensation
XCc1 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole of loop A at d2
XCc2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc3 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc4 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc5 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc6 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc7 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc8 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc9 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc10 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc11 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc12 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc13 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc14 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc15 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc16 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc17 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc18 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates
Cw_inp inp vss 40f
Cw_inn inn vss 40f
Cw_s1 s1 vss 80f
Cw_s2 s2 vss 80f
Cw_x1 x1 vss 30f
Cw_x2 x2 vss 30f
Cw_g1 g1 vss 10f
Cw_g2 g2 vss 10f
Cw_d1 d1 vss 40f
Cw_d2 d2 vss 40f
Cw_r1m r1m vss 30f
Cw_nbias nbias vss 20f

.ends gm_in
