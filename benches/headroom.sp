* TIARA-BIOZ cascode headroom at the signal extremes
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k

* line pickup at its trough, and 200 mVpp of signal at the output
Vcm cm vssa dc 0.45
Vdp srcp cm dc 0 sin(0 2.5m 100k)
Vdn srcn cm dc 0 sin(0 2.5m 100k 0 0 180)
Xep srcp inp electrode scale=1
Xen srcn inn electrode scale=1.1

Xdut inp inn vref ibias out vdda vssa tiara_bioz
Xload out vssa load

* The least source-drain voltage of the four drain cascodes over the last period.
.control
save v(xdut.xcore.x1) v(xdut.xcore.d1) v(xdut.xcore.x2) v(xdut.d2)
save v(xdut.xout.x3) v(xdut.e1) v(xdut.xout.x4) v(xdut.e2) v(out)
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
let input_cascode_mv = 1e3*(mc1_min+mc2_min-abs(mc1_min-mc2_min))/2
let output_cascode_mv = 1e3*(mc3_min+mc4_min-abs(mc3_min-mc4_min))/2
print input_cascode_mv output_cascode_mv
.endc
.end
