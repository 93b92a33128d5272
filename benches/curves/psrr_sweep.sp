* TIARA-BIOZ supply rejection from 10 Hz to 100 MHz, referred to the input
.include ../fixture.spice
.include ../../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0

* supply and bias
Vsup supply 0 dc {vdd} ac 0
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={gain_hi}

* electrodes and input drive
Vcm cm vssa dc 0.5
Vdp srcp cm dc 0 ac 0.5
Vdn srcn cm dc 0 ac 0.5 180
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.control
* differential drive, then supply
ac dec 20 10 100meg
let diff = abs(v(out)-v(vssa))
alter vdp acmag=0
alter vdn acmag=0
alter vsup acmag=1
ac dec 20 10 100meg
let supply = abs(v(out)-v(vssa))

* rejection against frequency
let psrr = ac1.diff/supply
meas ac psrr_10k find psrr at=10k
meas ac psrr_1m find psrr at=1meg
let psrr_10k_db = 20*log10(psrr_10k)
let psrr_1m_db = 20*log10(psrr_1m)
print psrr_10k_db psrr_1m_db
set wr_vecnames
wrdata psrr_sweep.txt psrr
.endc
.end
