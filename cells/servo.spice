* Servo integrator
.subckt servo out vref e1 e2 nbias vdd vss

* bias
XMb1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1 uA copy
XMb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ four tail units, 0.25 uA each
XMb3 pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMb4 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, leaves about 0.2 V across the PMOS mirror
XMb5 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tail unit
XMb6 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, leaves about 0.2 V across the NMOS mirror

* input pair
XMt1 src1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 uA, long for matching
XMt2 src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi1 dr1 out src1 src1 sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87 $ short L for a low Vsg with 0.7 V inputs at 1.7 V, wide for matching
XMi2 dr2 vref src2 src2 sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87

* source degeneration, 1.7 MOhm
* Each side carries 0.25 uA and the signal current stays below 0.1 uA at 200 mV.
* Gm_i is set by this string and stays within 5 % of its small-signal value.
XRg1 src1 r1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm unit
XRg2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg8 r7 r8 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg9 r8 r9 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg10 r9 r10 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg11 r10 r11 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg12 r11 r12 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg13 r12 r13 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg14 r13 r14 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg15 r14 r15 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg16 r15 r16 vss sky130_fd_pr__res_high_po_0p35 l=100
XRg17 r16 src2 vss sky130_fd_pr__res_high_po_0p35 l=100

* divide by eight
XMn1 dr1 dr1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=20 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ eight output units
XMn2 dr2 dr2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=20 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
XMn3 nm3 dr1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 33 nA, large area for matching
XMc3 vint ncas nm3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode for the DC gain
XMn4 nm4 dr2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4 pgate ncas nm4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror
XMp5 pm5 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large area for matching
XMc5 pgate pcas pm5 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short L keeps Vsg low for output swing
XMp6 pm6 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc6 vint pcas pm6 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator capacitor, 20 pF
* Return the capacitor to vfix rather than vss. Noise on vfix then reaches both gates of
* the correction pair alike and cancels, where it would otherwise flow straight into e2.
XCi1 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF unit
XCi2 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi3 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi4 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi5 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi6 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi7 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi8 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi9 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi10 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi11 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi12 vint vfix sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* correction pair
* Ms1 sits on e1 because out above vref raises vint, and the extra current taken from e1
* pulls out back down through gm_out and amplifier B.
XMs1 e1 vint cs1 vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=16 ad=61.62 as=61.62 pd=429.9 ps=429.9 $ wide, 135 uA at low Vds when the sources rise
XMs2 e2 vfix cs2 vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=16 ad=61.62 as=61.62 pd=429.9 ps=429.9
XRs1 cs1 ctail vss sky130_fd_pr__res_high_po_1p41 l=3.9 $ 1 kOhm, the most the 0.58 V drain level leaves room for at 135 uA
XRs2 cs2 ctail vss sky130_fd_pr__res_high_po_1p41 l=3.9
* Keep one shared tail, so its noise reaches e1 and e2 in common mode.
XMst ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=8 ad=20.88 as=20.88 pd=146.6 ps=146.6 $ 160 uA copy

* fixed gate
XMr1 vfix pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=16 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ ten tail units, 2.5 uA
XMr2 vfix vfix vfs vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 1/32 of Ms2 at 1/32 of its 80 uA
XRr vfs vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ pair sources low enough for the drains at ff 70 C with high resistors, high enough for the tail at ss 0 C with low ones

* wire estimates
Cw_pbias pbias vss 20f
Cw_pcas pcas vss 10f
Cw_ncas ncas vss 10f
Cw_src1 src1 vss 20f
Cw_src2 src2 vss 20f
Cw_r1 r1 vss 2f
Cw_r2 r2 vss 2f
Cw_r3 r3 vss 2f
Cw_r4 r4 vss 2f
Cw_r5 r5 vss 2f
Cw_r6 r6 vss 2f
Cw_r7 r7 vss 2f
Cw_r8 r8 vss 2f
Cw_r9 r9 vss 2f
Cw_r10 r10 vss 2f
Cw_r11 r11 vss 2f
Cw_r12 r12 vss 2f
Cw_r13 r13 vss 2f
Cw_r14 r14 vss 2f
Cw_r15 r15 vss 2f
Cw_r16 r16 vss 2f
Cw_dr1 dr1 vss 15f
Cw_dr2 dr2 vss 15f
Cw_nm3 nm3 vss 5f
Cw_nm4 nm4 vss 5f
Cw_pgate pgate vss 10f
Cw_pm5 pm5 vss 5f
Cw_pm6 pm6 vss 5f
Cw_vint vint vss 80f
Cw_cs1 cs1 vss 20f
Cw_cs2 cs2 vss 20f
Cw_ctail ctail vss 30f
Cw_vfix vfix vss 30f
Cw_vfs vfs vss 5f

.ends servo
