* TIARA-BIOZ cascode headroom at the signal extremes
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0
* the input level that gives the same output swing at either gain
.param gain_nom={gain_hi > 0.5 ? 80 : 20}
.param common_mode=0.45

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={gain_hi}

* line pickup at one of its peaks (0.45 or 0.55 V), and 200 mVpp of signal at the output
Vcm cm vssa dc {common_mode}
Vdp srcp cm dc 0 sin(0 {2.5e-3*20/gain_nom} 100k)
Vdn srcn cm dc 0 sin(0 {2.5e-3*20/gain_nom} 100k 0 0 180)
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

* The least source-drain voltage of the four drain cascodes, of the four tails and
* of their cascodes over the last period.
.control
save v(xdut.xcore.x1) v(xdut.xcore.d1) v(xdut.xcore.x2) v(xdut.d2)
save v(xdut.xout.x3) v(xdut.e1) v(xdut.xout.x4) v(xdut.e2) v(out)
save v(xdut.xcore.xt1) v(xdut.xcore.s1) v(xdut.xcore.xt2) v(xdut.xcore.s2)
save v(xdut.xcore.xt3) v(xdut.s3) v(xdut.xcore.xt4) v(xdut.s4) v(vdda)
tran 10n 30u
let mc1 = v(xdut.xcore.x1)-v(xdut.xcore.d1)
let mc2 = v(xdut.xcore.x2)-v(xdut.d2)
let mc3 = v(xdut.xout.x3)-v(xdut.e1)
let mc4 = v(xdut.xout.x4)-v(xdut.e2)
meas tran mc1_min min mc1 from=20u to=30u
meas tran mc2_min min mc2 from=20u to=30u
meas tran mc3_min min mc3 from=20u to=30u
meas tran mc4_min min mc4 from=20u to=30u
meas tran out_min min v(out) from=20u to=30u
let tc1 = v(xdut.xcore.xt1)-v(xdut.xcore.s1)
let tc2 = v(xdut.xcore.xt2)-v(xdut.xcore.s2)
let tc3 = v(xdut.xcore.xt3)-v(xdut.s3)
let tc4 = v(xdut.xcore.xt4)-v(xdut.s4)
meas tran tc1_min min tc1 from=20u to=30u
meas tran tc2_min min tc2 from=20u to=30u
meas tran tc3_min min tc3 from=20u to=30u
meas tran tc4_min min tc4 from=20u to=30u
let tt1 = v(vdda)-v(xdut.xcore.xt1)
let tt2 = v(vdda)-v(xdut.xcore.xt2)
let tt3 = v(vdda)-v(xdut.xcore.xt3)
let tt4 = v(vdda)-v(xdut.xcore.xt4)
meas tran tt1_min min tt1 from=20u to=30u
meas tran tt2_min min tt2 from=20u to=30u
meas tran tt3_min min tt3 from=20u to=30u
meas tran tt4_min min tt4 from=20u to=30u
let input_cascode_mv = 1e3*(mc1_min+mc2_min-abs(mc1_min-mc2_min))/2
let output_cascode_mv = 1e3*(mc3_min+mc4_min-abs(mc3_min-mc4_min))/2
let input_tail_cascode_mv = 1e3*(tc1_min+tc2_min-abs(tc1_min-tc2_min))/2
let output_tail_cascode_mv = 1e3*(tc3_min+tc4_min-abs(tc3_min-tc4_min))/2
let input_tail_mv = 1e3*(tt1_min+tt2_min-abs(tt1_min-tt2_min))/2
let output_tail_mv = 1e3*(tt3_min+tt4_min-abs(tt3_min-tt4_min))/2
print input_cascode_mv output_cascode_mv input_tail_cascode_mv output_tail_cascode_mv
print input_tail_mv output_tail_mv
.endc
.end
