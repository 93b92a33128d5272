* TIARA-BIOZ common-mode rejection at 100 kHz and 1 MHz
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

* electrodes 10% apart
Vcm cm vssa dc 0.5 ac 0
Vdp srcp cm dc 0 ac 0.5
Vdn srcn cm dc 0 ac 0.5 180
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.control
ac dec 1 100k 1meg
let diff = abs(v(out)-v(vssa))
alter vdp acmag=0
alter vdn acmag=0
alter vcm acmag=1
ac dec 1 100k 1meg
let common = abs(v(out)-v(vssa))
let cmrr_db = 20*log10(ac1.diff/common)
let cmrr_100k_db = cmrr_db[0]
let cmrr_1m_db = cmrr_db[1]
print cmrr_100k_db cmrr_1m_db
.endc
.end
