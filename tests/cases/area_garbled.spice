* Garbled area test cell
.subckt area_cell a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=200u l=4 nf=10
.ends area_cell
