* Amplifier B
.subckt amp_b e1 e2 out gain_hi nbias vdd vss

* copy the bias line
XMb1 pt nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA at 0.8 um per uA
XMb2 pl nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias the tail and the load
XMd1 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one tail finger
XMd2 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one load finger

* sense e1 against e2
XMt ts pt vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=8 ad=26.1 as=26.1 pd=182.6 ps=182.6 $ 40 uA near weak inversion, stays saturated at 0.15 V
XMp1 dm e2 ts ts sky130_fd_pr__pfet_01v8 w=640 l=0.4 nf=32 ad=95.7 as=95.7 pd=669.6 ps=669.6 $ weak inversion, L = 0.4 leaves 0.18 V for the tail at ss_cold with e at 0.62 V
XMp2 d1 e1 ts ts sky130_fd_pr__pfet_01v8 w=640 l=0.4 nf=32 ad=95.7 as=95.7 pd=669.6 ps=669.6 $ e1 on the output side, so out rises with e1
XMm1 dm dm vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ current density of XMo, no systematic offset
XMm2 d1 dm vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* drive the output
XMo out d1 vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=18.85 as=18.85 pd=133.8 ps=133.8 $ six mirror units at 120 uA
XMl out pl vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=36.25 as=36.25 pd=257.2 ps=257.2 $ L = 2 keeps its ro well above that of XMo

* compensate
XRz d1 rz vss sky130_fd_pr__res_high_po_5p73 l=32.6 $ 2 kOhm, about 4/gm of XMo, puts the zero in the left half plane
* Three equal units in one array. At gain 80 loop B's gain falls by four, and gain_hi takes
* two of them out, which holds the crossover near that of gain 20.
XCc1 out rz sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.1 pF; 3.3 pF in all puts the crossover at 2.6 to 4.4 MHz, below the poles that the 8800 um output pair brings
XCc2 out rc sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCc3 out rc sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XMsc rc gain_lo rz vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ joins the two units at gain 20, about 0.1 kOhm beside Rz's 2 kOhm
XMso rc gain_hi out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts them at gain 80, so they load neither node
XMin gain_lo gain_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip gain_lo gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cw_pt pt vss 20f
Cw_pl pl vss 20f
Cw_ts ts vss 40f
Cw_dm dm vss 20f
Cw_d1 d1 vss 30f
Cw_rz rz vss 10f
Cw_out out vss 40f
Cw_rc rc vss 10f
Cw_gain_lo gain_lo vss 5f

.ends amp_b
