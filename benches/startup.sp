* TIARA-BIOZ start-up from a supply ramp
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param electrode_offset=0

* supply and bias ramp from zero
Vsup supply 0 pwl(0 0 20u {vdd})
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias pwl(0 0 20u 10u)
Vref vref_src vssa pwl(0 0 20u 0.5)
Rref vref_src vref 1k

* line pickup and electrode offset on the inputs
Vcm cm vssa dc 0 sin(0.5 0.05 50)
Vop srcp cm dc {electrode_offset/2}
Von srcn cm dc {-electrode_offset/2}
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias out vdda vssa tiara_bioz
Xload out vssa load

.tran 1u 6m 0 5u uic
.meas tran settle_s when par('abs(v(out)-v(vref))')=0.01 cross=last
.meas tran settle_ms param='settle_s*1e3'
.end
