* Output transconductor
.subckt gm_out fb vref s3 s4 e1 e2 nbias vdd vss

* output pair, wells on the sources
* Mo sets the output range. Its Vsg must stay under about 0.70 V at ss 0 C, so that the tails
* keep 0.30 V at out = 0.7 V, and above about 0.38 V at ff 70 C, so that Mo and Mc fit above
* e1 at out = 0.3 V. L = 0.16 moves 0.32 V between those corners where L = 0.15 moves 0.34 V.
XMo1 x3 fb s3 s3 sky130_fd_pr__pfet_01v8 w=8800 l=0.16 nf=176 ad=1283.25 as=1283.25 pd=8901.33 ps=8901.33 $ 0.69 V at ss 0 C, 0.37 V at ff 70 C
XMo2 x4 vref s4 s4 sky130_fd_pr__pfet_01v8 w=8800 l=0.16 nf=176 ad=1283.25 as=1283.25 pd=8901.33 ps=8901.33

* bootstrapped drain cascodes
XMc3 e1 g3 x3 x3 sky130_fd_pr__pfet_01v8 w=6400 l=0.15 nf=128 ad=935.2 as=935.2 pd=6487 ps=6487 $ well on its own source, low Vsg leaves room above e1 at the trough
XMc4 e2 g4 x4 x4 sky130_fd_pr__pfet_01v8 w=6400 l=0.15 nf=128 ad=935.2 as=935.2 pd=6487 ps=6487
XMr3 g3 g3 s3 s3 sky130_fd_pr__pfet_01v8 w=33 l=0.15 nf=4 ad=5.98125 as=5.98125 pd=42.7 ps=42.7 $ sets Mo's Vds, and with it the output stage's second harmonic at ss 0 C against ff 70 C
XMr4 g4 g4 s4 s4 sky130_fd_pr__pfet_01v8 w=33 l=0.15 nf=4 ad=5.98125 as=5.98125 pd=42.7 ps=42.7
XMk3 g3 vk vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=60.9 as=60.9 pd=426.1 ps=426.1 $ weak inversion, so it stays saturated with g3 near 0.2 V
XMj3 g3 e1 jt jt sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ L = 1 weakens the pair, which raises the gain by about 0.25% at every corner
XMk4 g4 vk vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=60.9 as=60.9 pd=426.1 ps=426.1
XMj4 g4 e2 jt jt sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMjt jt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA

* replica bias
XMq pb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 10 uA
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMkp vk pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 uA, the replica current plus the pair share
XMkd vk vk vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=60.9 as=60.9 pd=426.1 ps=426.1

* diode loads
XMn3 e1 e1 vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=32 ad=191.4 as=191.4 pd=1330 ps=1330 $ same as the input mirror, since a lower e1 starves the servo's correction pair at ff 70 C
XMn4 e2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=32 ad=191.4 as=191.4 pd=1330 ps=1330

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
Cw_pb pb vss 10f
Cw_vk vk vss 20f
Cw_jt jt vss 10f
Cw_nbias nbias vss 20f

.ends gm_out
