* Output transconductor
.subckt gm_out fb vref s3 s4 e1 e2 nbias vdd vss

* output pair, wells on the sources
XMo1 x3 fb s3 s3 sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=96 ad=703.2 as=703.2 pd=4878.1 ps=4878.1 $ three times Mi, 0.70 V Vsg at ss 0 C leaves the tails 0.30 V at out = 0.7 V
XMo2 x4 vref s4 s4 sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=96 ad=703.2 as=703.2 pd=4878.1 ps=4878.1

* bootstrapped drain cascodes
XMc3 e1 g3 x3 x3 sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=96 ad=703.2 as=703.2 pd=4878.1 ps=4878.1 $ same size as Mo, well on its own source, so its Vsg stays close to Mo's
XMc4 e2 g4 x4 x4 sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=96 ad=703.2 as=703.2 pd=4878.1 ps=4878.1
XMr3 g3 g3 s3 s3 sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ leaves about 0.1 V across Mo and keeps g3 clear of ground at out = 0.3 V, ff 70 C
XMr4 g4 g4 s4 s4 sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMk3 g3 vk vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=60.9 as=60.9 pd=426.1 ps=426.1 $ weak inversion, so it stays saturated with g3 near 0.2 V
XMj3 g3 e1 jt jt sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ as on the input side
XMk4 g4 vk vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=60.9 as=60.9 pd=426.1 ps=426.1
XMj4 g4 e2 jt jt sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMjt jt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA

* replica bias
XMq pb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 10 uA
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMkp vk pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 uA, the replica current plus the pair share
XMkd vk vk vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=60.9 as=60.9 pd=426.1 ps=426.1

* diode loads
XMn3 e1 e1 vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=32 ad=191.4 as=191.4 pd=1330 ps=1330 $ same as the input mirror, because a lower e1 starves the servo's correction pair at ff 70 C with high resistors
XMn4 e2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=32 ad=191.4 as=191.4 pd=1330 ps=1330

* R2, five units in series
XR2a s3 r2a vss sky130_fd_pr__res_high_po_5p73 l=16.3 $ the R1 unit, so R2/R1 is exactly 20
XR2b r2a r2b vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2c r2b r2c vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2d r2c r2d vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2e r2d s4 vss sky130_fd_pr__res_high_po_5p73 l=16.3

* wire estimates, doubled on the nets that cross the wider pair
Cw_fb fb vss 60f
Cw_vref vref vss 60f
Cw_s3 s3 vss 120f
Cw_s4 s4 vss 120f
Cw_x3 x3 vss 60f
Cw_x4 x4 vss 60f
Cw_g3 g3 vss 10f
Cw_g4 g4 vss 10f
Cw_e1 e1 vss 80f
Cw_e2 e2 vss 80f
Cw_r2a r2a vss 5f
Cw_r2b r2b vss 5f
Cw_r2c r2c vss 5f
Cw_r2d r2d vss 5f
Cw_pb pb vss 10f
Cw_vk vk vss 20f
Cw_jt jt vss 10f
Cw_nbias nbias vss 20f

.ends gm_out
