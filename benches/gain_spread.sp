* TIARA-BIOZ gain against input common mode and electrode offset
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

* electrodes, common mode, offset and drive
Vcm cm vssa dc 0.5
Vdp srcp cm dc 0 ac 0.5
Vdn srcn cm dc 0 ac 0.5 180
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

* Gain at 100 kHz at the nominal point, the two common-mode ends and both offsets.
.control
ac lin 1 100k 100k
let gain_nominal = abs(v(out)-v(vssa))
alter vcm dc=0.45
ac lin 1 100k 100k
let gain_cm_low = abs(v(out)-v(vssa))
alter vcm dc=0.55
ac lin 1 100k 100k
let gain_cm_high = abs(v(out)-v(vssa))
alter vcm dc=0.5
alter vdp dc=-0.005
alter vdn dc=0.005
ac lin 1 100k 100k
let gain_offset_neg = abs(v(out)-v(vssa))
alter vdp dc=0.005
alter vdn dc=-0.005
ac lin 1 100k 100k
let gain_offset_pos = abs(v(out)-v(vssa))
let nominal = ac1.gain_nominal
let cm_low = ac2.gain_cm_low
let cm_high = ac3.gain_cm_high
let offset_neg = ac4.gain_offset_neg
let offset_pos = ac5.gain_offset_pos
let high_cm = (cm_low+cm_high+abs(cm_low-cm_high))/2
let low_cm = (cm_low+cm_high-abs(cm_low-cm_high))/2
let high_offset = (offset_neg+offset_pos+abs(offset_neg-offset_pos))/2
let low_offset = (offset_neg+offset_pos-abs(offset_neg-offset_pos))/2
let highest = (high_cm+high_offset+abs(high_cm-high_offset))/2
let lowest = (low_cm+low_offset-abs(low_cm-low_offset))/2
let gain_spread_pct = 100*(highest-lowest)/nominal
print nominal cm_low cm_high offset_neg offset_pos gain_spread_pct
.endc
.end
