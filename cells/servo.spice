* Servo integrator
* The servo senses fb, loop B's feedback node. At gain 20 fb is out; at gain 80 it is a
* quarter of out's swing, so the servo's loop gain and corner stay those of gain 20, and the
* output offset scales with the gain as an input-referred offset does.
.subckt servo fb vref e1 e2 nbias vdd vss

* bias
XMb1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1 uA copy
XMb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ four 4/16 units, 0.25 uA each
XMb5 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XMb6 ncas ncas nc_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two long, narrow units in series leave the fold sinks about 0.35 V
XMb7 nc_1 ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tails
* Each tail is eight 4/16 units in series on the unit's gate, so it carries an eighth of
* a unit's current with eight times its area. The tails, sinks and output sources set the
* offset through their current match, and none of them carries signal on its gate.
XMt1_1 t1_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 27 nA, 512 um2
XMt1_2 t1_2 pbias t1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1_3 t1_3 pbias t1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1_4 t1_4 pbias t1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1_5 t1_5 pbias t1_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1_6 t1_6 pbias t1_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1_7 t1_7 pbias t1_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1_8 src1 pbias t1_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_1 t2_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_2 t2_2 pbias t2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_3 t2_3 pbias t2_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_4 t2_4 pbias t2_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_5 t2_5 pbias t2_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_6 t2_6 pbias t2_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_7 t2_7 pbias t2_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2_8 src2 pbias t2_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
XMi1 f1 fb src1 src1 sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=8 ad=58 as=58 pd=414.6 ps=414.6 $ 200 um2 for matching, drains at the fold nodes leave room down to 0.3 V on fb
XMi2 f2 vref src2 src2 sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=8 ad=58 as=58 pd=414.6 ps=414.6

* source degeneration, 9.6 MOhm
* Gm_i is set by this string. At 27 nA a side the signal current stays within a third
* of the tail for 100 mV on fb.
XRg1 src1 r1 vss sky130_fd_pr__res_high_po_0p35 l=400 $ 400 kOhm unit
XRg2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg8 r7 r8 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg9 r8 r9 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg10 r9 r10 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg11 r10 r11 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg12 r11 r12 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg13 r12 r13 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg14 r13 r14 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg15 r14 r15 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg16 r15 r16 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg17 r16 r17 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg18 r17 r18 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg19 r18 r19 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg20 r19 r20 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg21 r20 r21 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg22 r21 r22 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg23 r22 r23 vss sky130_fd_pr__res_high_po_0p35 l=400
XRg24 r23 src2 vss sky130_fd_pr__res_high_po_0p35 l=400

* fold sinks
XMn1_1 f1 nsink n1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 44 nA, twelve 1/20 units in series for 240 um2
XMn1_2 n1_1 nsink n1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_3 n1_2 nsink n1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_4 n1_3 nsink n1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_5 n1_4 nsink n1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_6 n1_5 nsink n1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_7 n1_6 nsink n1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_8 n1_7 nsink n1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_9 n1_8 nsink n1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_10 n1_9 nsink n1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_11 n1_10 nsink n1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1_12 n1_11 nsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_1 f2 nsink n2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_2 n2_1 nsink n2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_3 n2_2 nsink n2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_4 n2_3 nsink n2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_5 n2_4 nsink n2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_6 n2_5 nsink n2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_7 n2_6 nsink n2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_8 n2_7 nsink n2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_9 n2_8 nsink n2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_10 n2_9 nsink n2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_11 n2_10 nsink n2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2_12 n2_11 nsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes
XMc1 vintn ncas f1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2 vintp ncas f2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Lower the fold pole, so that the servo lifts the gain at 100 kHz by about 0.75%.
* The amplifier's gain rows were centred with that lift.
XCf1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCf2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* output sources
XMp1_1 p1_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 27 nA, eight 4/16 units in series like the tails
XMp1_2 p1_2 pbias p1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1_3 p1_3 pbias p1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1_4 p1_4 pbias p1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1_5 p1_5 pbias p1_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1_6 p1_6 pbias p1_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1_7 p1_7 pbias p1_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1_8 vintn pbias p1_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_1 p2_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_2 p2_2 pbias p2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_3 p2_3 pbias p2_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_4 p2_4 pbias p2_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_5 p2_5 pbias p2_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_6 p2_6 pbias p2_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_7 p2_7 pbias p2_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2_8 vintp pbias p2_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode feedback
* Both pairs compare an integrator node with vfix, and their currents toward vintp and
* vintn add up in Mqd. A differential swing leaves that sum unchanged.
XMq1 cmp vintp qs1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq2 vdd vfix qs2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq3 cmp vintn qs3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq4 vdd vfix qs4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRq1 qs1 q1 vss sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kOhm halves the pairs' gm and keeps the common-mode loop above 70 deg
XRq2 qs2 q1 vss sky130_fd_pr__res_high_po_0p35 l=300
XRq3 qs3 q2 vss sky130_fd_pr__res_high_po_0p35 l=300
XRq4 qs4 q2 vss sky130_fd_pr__res_high_po_0p35 l=300
XMqt1 q1 qbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.3 uA
XMqt2 q2 qbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Take the pairs' tails from pbias, so that they track the sinks they balance. From nbias
* the integrator sat 34 mV below vfix at ss 0 C and on it at ff 70 C.
XMqb qbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=16 ad=2.291 as=2.291 pd=16.38 ps=16.38 $ width trimmed for vintp at vfix
XMqbd qbias qbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMqd cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqm nsink cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnr1 nsink nsink nr_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two sink units at six times a sink's current, fast against the sinks' gate load
XMnr2 nr_1 nsink vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator capacitor, 15.7 pF between vintp and vintn
* Eight units sit across the two nodes. Two more on each node to vss give the common-mode
* loop its dominant pole.
XCi1 vintp vintn sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF unit
XCi2 vintp vintn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi3 vintp vintn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi4 vintp vintn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi5 vintp vintn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi6 vintp vintn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi7 vintp vintn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi8 vintp vintn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi9 vintp vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi10 vintp vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi11 vintn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCi12 vintn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* correction pair
* Ms1 sits on e1 because fb above vref raises vintp, and the extra current taken from e1
* pulls fb back down through gm_out and amplifier B.
XMs1 e1 vintp cs1 vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=16 ad=61.62 as=61.62 pd=429.9 ps=429.9 $ wide, 135 uA at low Vds when the sources rise
XMs2 e2 vintn cs2 vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=16 ad=61.62 as=61.62 pd=429.9 ps=429.9
XRs1 cs1 ctail vss sky130_fd_pr__res_high_po_1p41 l=3.9 $ 1 kOhm, the most the 0.58 V drain level leaves room for at 135 uA
XRs2 cs2 ctail vss sky130_fd_pr__res_high_po_1p41 l=3.9
* Keep one shared tail, so its noise reaches e1 and e2 in common mode. It runs at a quarter
* of nbias's current density from a bias of its own, so it saturates at 60 to 75 mV.
XMst ctail ntail vss vss sky130_fd_pr__nfet_01v8 w=512 l=1 nf=32 ad=75.4 as=75.4 pd=547.4 ps=547.4 $ 140 to 153 uA at 0.1 V, 32 times Mstd

* tail bias
XMcb1 cbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMcb2 cbias cbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcb3 ntail cbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMstd ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 1/32 of Mst

* fixed gate, the common-mode level of the integrator
XMr1 vfix cbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 uA, 1/64 of the tail
XMr2 vfix vfix vfs vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 1/32 of Ms2 at 1/32 of its 80 uA
* Mr1 copies the tail's own reference, so ctail sits a resistor drop above ground, 0.11 to
* 0.15 V over the corners and crossings. From pbias it spread 0.07 to 0.22 V.
XRr vfs vss vss sky130_fd_pr__res_high_po_0p35 l=70 $ tail above 0.1 V at ss 0 C with low resistors, drains clear at ff 70 C with high ones

* wire estimates
Cw_pbias pbias vss 20f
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
Cw_r17 r17 vss 2f
Cw_r18 r18 vss 2f
Cw_r19 r19 vss 2f
Cw_r20 r20 vss 2f
Cw_r21 r21 vss 2f
Cw_r22 r22 vss 2f
Cw_r23 r23 vss 2f
Cw_f1 f1 vss 15f
Cw_f2 f2 vss 15f
Cw_vintp vintp vss 80f
Cw_vintn vintn vss 80f
Cw_nsink nsink vss 10f
Cw_cmp cmp vss 5f
Cw_q1 q1 vss 5f
Cw_q2 q2 vss 5f
Cw_cs1 cs1 vss 20f
Cw_cs2 cs2 vss 20f
Cw_ctail ctail vss 30f
Cw_vfix vfix vss 30f
Cw_vfs vfs vss 5f
Cw_qbias qbias vss 5f
Cw_cbias cbias vss 10f
Cw_ntail ntail vss 20f

.ends servo
