* Bias reference
.subckt bias ibias nbias vdd vss

* reference diode
XMb0 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 0.8 um per uA, the unit every block copies at L = 1 um
XRg ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=1 $ gate feed, about 1 kOhm, so the pad's noise and the line's decoupling stay apart
XCd1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling of the bias line

* wire estimates
Cw_ibias ibias vss 20f
Cw_nbias nbias vss 80f

.ends bias
