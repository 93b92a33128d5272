* TIARA-BIOZ common-mode rejection from 10 Hz to 100 MHz
.include ../fixture.spice
.include ../../cells/tiara_bioz.spice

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
* differential drive, then common mode
ac dec 20 10 100meg
let diff = abs(v(out)-v(vssa))
alter vdp acmag=0
alter vdn acmag=0
alter vcm acmag=1
ac dec 20 10 100meg
let common = abs(v(out)-v(vssa))

* rejection against frequency
let cmrr = ac1.diff/common
meas ac cmrr_10k find cmrr at=10k
meas ac cmrr_100k find cmrr at=100k
meas ac cmrr_1m find cmrr at=1meg
let cmrr_10k_db = 20*log10(cmrr_10k)
let cmrr_100k_db = 20*log10(cmrr_100k)
let cmrr_1m_db = 20*log10(cmrr_1m)
print cmrr_10k_db cmrr_100k_db cmrr_1m_db
set wr_vecnames
wrdata cmrr_sweep.txt cmrr
.endc
.end
