* Area test cell with a device of no known area
.subckt area_cell a b vdd vss
XR1 a b vss sky130_fd_pr__res_generic_nd w=1 l=10
.ends area_cell
