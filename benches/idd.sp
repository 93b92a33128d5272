* TIARA-BIOZ settled supply current
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={gain_hi}

* quiet inputs
Vcm cm vssa dc 0.5
Xep cm inp electrode scale={1+0.1*larger_on_inp}
Xen cm inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

* Take the current from a transient, since a failed operating point falls back to one unnoticed.
.tran 20n 20u
.meas tran idd_avg avg i(vsup) from=10u to=20u
.meas tran idd_ma param='abs(idd_avg)*1e3'
.end
