* Feedback divider of loop B, the second gain range
* gain_hi low: fb is out, the string's foot is open and the buffer is off (gain 20).
* gain_hi high: fb is the tap one unit above the foot, and a buffer of vref holds the foot
* (gain R2/(R1/4) = 80). fb drives only gates (Mo1 and the servo's pair), so the switches
* onto fb carry no DC current and their resistance moves no gain.
.subckt fb_div out vref fb gain_hi nbias vdd vss

* string of four equal units from out to the foot
* Each unit is four groups in series of four 1.41 x 42 um segments in parallel: 10.0 kOhm
* and 948 um2. The kit's res_high_po mismatch (body 2.06%/sqrt(area), head 6.3%/sqrt(w) of
* its 0.22 kOhm) gives a segment 0.29%, a unit 0.072% and the ratio 0.062%, under the 0.1%
* that the gain-80 budget takes. The tap's 7.5 kOhm keeps fb's pole near 16 MHz with the
* 1.3 pF that Mo1's gate, the servo's gate and the switches put on fb; 17.6 kOhm units left
* loop B 50 deg at ff 70 C, these 62 deg. 40 kOhm loads out lightly.
XR1_11 top u1_1 vss sky130_fd_pr__res_high_po_1p41 l=42 $ 10.0 kOhm segment, 59 um2
XR1_12 top u1_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_13 top u1_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_14 top u1_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_21 u1_1 u1_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_22 u1_1 u1_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_23 u1_1 u1_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_24 u1_1 u1_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_31 u1_2 u1_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_32 u1_2 u1_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_33 u1_2 u1_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_34 u1_2 u1_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_41 u1_3 t3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_42 u1_3 t3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_43 u1_3 t3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR1_44 u1_3 t3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_11 t3 u2_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_12 t3 u2_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_13 t3 u2_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_14 t3 u2_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_21 u2_1 u2_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_22 u2_1 u2_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_23 u2_1 u2_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_24 u2_1 u2_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_31 u2_2 u2_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_32 u2_2 u2_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_33 u2_2 u2_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_34 u2_2 u2_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_41 u2_3 t2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_42 u2_3 t2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_43 u2_3 t2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR2_44 u2_3 t2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_11 t2 u3_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_12 t2 u3_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_13 t2 u3_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_14 t2 u3_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_21 u3_1 u3_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_22 u3_1 u3_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_23 u3_1 u3_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_24 u3_1 u3_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_31 u3_2 u3_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_32 u3_2 u3_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_33 u3_2 u3_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_34 u3_2 u3_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_41 u3_3 t1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_42 u3_3 t1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_43 u3_3 t1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR3_44 u3_3 t1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_11 t1 u4_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_12 t1 u4_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_13 t1 u4_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_14 t1 u4_1 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_21 u4_1 u4_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_22 u4_1 u4_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_23 u4_1 u4_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_24 u4_1 u4_2 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_31 u4_2 u4_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_32 u4_2 u4_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_33 u4_2 u4_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_34 u4_2 u4_3 vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_41 u4_3 foot vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_42 u4_3 foot vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_43 u4_3 foot vss sky130_fd_pr__res_high_po_1p41 l=42
XR4_44 u4_3 foot vss sky130_fd_pr__res_high_po_1p41 l=42
* Trim above the string: at gain 80 loop B's finite gain and the buffer's output resistance
* take 1.05 to 1.26% off four times the gain of 20 over the corners. 474 Ohm, 4.8% of a unit,
* raises the ratio by 1.19% and centres the gain of 80 over the corners.
XRt out top vss sky130_fd_pr__res_high_po_5p73 l=7.1 $ 474 Ohm
* dummy segments at both ends of the row, shorted to vss
XRd1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=42
XRd2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=42

* switches onto fb, transmission gates
XMon fb gain_lo out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fb to out at gain 20, about 0.4 kOhm
XMop fb gain_hi out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhn fb gain_hi t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fb to the tap at gain 80
XMhp fb gain_lo t1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* foot switch, inside the buffer's loop
XMfn foot gain_hi bo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the string's 2.5 uA peak at 200 mVpp
XMfp foot gain_lo bo vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer of vref, two stages, sensing the foot after its switch (Kelvin), so that neither
* the switch nor the buffer's output resistance is in the ratio. Its offset Vb enters the
* output at gain 80 as -3 Vb. Alone with an ideal out it has 53 to 58 dB of loop gain, a
* 5.5 to 7 MHz crossover and 66 to 75 deg over the corners.
* The buffer also runs at gain 20, following vref around its own output, so that bo waits
* at vref for the next change of range. Powered down, bo and b1 floated, a gain change
* pulled out 480 mV for 0.3 us, and some mismatch samples found no DC operating point.
XMbn pbuf nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA from the bias line
XMbp pbuf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMt bt pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
XMp1 bm fs bt bt sky130_fd_pr__pfet_01v8 w=1760 l=0.25 nf=32 ad=263.175 as=263.175 pd=1824.57 ps=1824.57 $ 440 um2 a side for a 0.28 mV threshold sigma; L = 0.25 keeps the source-gate voltage near 0.62 V, so the tail has room at ss 0 C
XMp2 b1 vref bt bt sky130_fd_pr__pfet_01v8 w=1760 l=0.25 nf=32 ad=263.175 as=263.175 pd=1824.57 ps=1824.57
XMm1 bm bm vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 36 um2; its mismatch reaches the input scaled by about 0.35
XMm2 b1 bm vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMn bo b1 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=4 ad=10.15 as=10.15 pd=71.45 ps=71.45 $ short, for a small gate on b1 and a high gm; the width puts b1 on bm's level within 6 mV over the corners
XMl bo pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 40 uA, eight times the string's current at 400 mVpp
XRzb b1 bz vss sky130_fd_pr__res_high_po_1p41 l=12 $ 3 kOhm, above 1/gm of Mn, a zero in the left half plane
XCcb bo bz sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF; 1 pF left 49 deg at ff 70 C

* sense switches, the foot at gain 80 and the buffer's own output at gain 20
XMsn fs gain_hi foot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries only the pair's gate current
XMsp fs gain_lo foot vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrn fs gain_lo bo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrp fs gain_hi bo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inverter for the switches' other gates
XMin gain_lo gain_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip gain_lo gain_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cw_fb fb vss 20f
Cw_t1 t1 vss 20f
Cw_foot foot vss 20f
Cw_fs fs vss 10f
Cw_bo bo vss 10f
Cw_b1 b1 vss 10f
Cw_bm bm vss 5f
Cw_bt bt vss 10f
Cw_pbuf pbuf vss 10f
Cw_gain_lo gain_lo vss 10f

.ends fb_div
