* TIARA-BIOZ distortion at 100 kHz and 200 mVpp
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k

* 200 mVpp at the output
Vcm cm vssa dc 0.5
Vdp srcp cm dc 0 sin(0 2.5m 100k)
Vdn srcn cm dc 0 sin(0 2.5m 100k 0 0 180)
Xep srcp inp electrode scale=1
Xen srcn inn electrode scale=1.1

Xdut inp inn vref ibias out vdda vssa tiara_bioz
Xload out vssa load

* KLU gives the same waveform as the default solver, sooner
.options klu
.control
save v(out) v(vssa)
tran 5n 60u 0 5n
let output = v(out)-v(vssa)
wrdata thd_wave.txt output
.endc
.end
