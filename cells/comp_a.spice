* Loop A compensation
.subckt comp_a d2 vss

* dominant pole of loop A at d2, 32 pF
XCc1 d2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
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

* wire estimate
Cw_d2 d2 vss 40f

.ends comp_a
