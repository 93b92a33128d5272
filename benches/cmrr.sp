* TIARA-BIOZ common-mode rejection at 100 kHz
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k

* electrodes 10% apart
Vcm cm vssa dc 0.5 ac 0
Vdp srcp cm dc 0 ac 0.5
Vdn srcn cm dc 0 ac 0.5 180
Xep srcp inp electrode scale=1
Xen srcn inn electrode scale=1.1

Xdut inp inn vref ibias out vdda vssa tiara_bioz
Xload out vssa load

.control
ac lin 1 100k 100k
let diff = abs(v(out)-v(vssa))
alter vdp acmag=0
alter vdn acmag=0
alter vcm acmag=1
ac lin 1 100k 100k
let common = abs(v(out)-v(vssa))
let cmrr_100k_db = 20*log10(ac1.diff/common)
print cmrr_100k_db
.endc
.end
