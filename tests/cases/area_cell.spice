* Area test cell
.subckt area_cell a b vdd vss

* one of each device
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2 $ 800 um^2
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=20 $ 600 um^2
XR1 a b vss sky130_fd_pr__res_high_po_5p73 l=16.3 $ 93.399 um^2
XR2 b vdd vss sky130_fd_pr__res_high_po_0p35
+ l=100 $ 35 um^2, continued
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 $ 5 um^2

* wire estimate
Cw_a a vss 40f

.ends area_cell
