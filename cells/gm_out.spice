* Output transconductor
.subckt gm_out fb vref s3 s4 e1 e2 nbias vdd vss

* output pair, wells on the sources
XMo1 x3 fb s3 s3 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660 $ copy of Mi, weak inversion at 140 uA
XMo2 x4 vref s4 s4 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660 $ copy of Mi

* bootstrapped drain cascodes
XMc3 e1 g3 x3 s3 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660 $ same size as Mo, so its Vsg cancels the replica's
XMc4 e2 g4 x4 s4 sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=32 ad=239.2 as=239.2 pd=1660 ps=1660
XMr3 g3 g3 s3 s3 sky130_fd_pr__pfet_01v8 w=48 l=0.22 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03 $ the input side's replica, about 0.2 V across Mo
XMr4 g4 g4 s4 s4 sky130_fd_pr__pfet_01v8 w=48 l=0.22 nf=6 ad=8.12 as=8.12 pd=58.03 ps=58.03
XMk3 g3 vk vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2 $ as on the input side
XMj3 g3 e1 jt jt sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ as on the input side
XMk4 g4 vk vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2
XMj4 g4 e2 jt jt sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMjt jt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA

* replica bias
XMq pb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 10 uA
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMkp vk pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 uA, the replica current plus the pair share
XMkd vk vk vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=31.9 as=31.9 pd=223.2 ps=223.2

* diode loads
XMn3 e1 e1 vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=32 ad=191.4 as=191.4 pd=1330 ps=1330 $ same as the input mirror, low Vgs leaves room for the cascode
XMn4 e2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=32 ad=191.4 as=191.4 pd=1330 ps=1330

* wire estimates
Cw_fb fb vss 30f
Cw_vref vref vss 30f
Cw_s3 s3 vss 60f
Cw_s4 s4 vss 60f
Cw_x3 x3 vss 30f
Cw_x4 x4 vss 30f
Cw_g3 g3 vss 10f
Cw_g4 g4 vss 10f
Cw_e1 e1 vss 40f
Cw_e2 e2 vss 40f
Cw_pb pb vss 10f
Cw_vk vk vss 20f
Cw_jt jt vss 10f
Cw_nbias nbias vss 20f

.ends gm_out
