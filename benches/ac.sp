* TIARA-BIOZ differential gain, bandwidth and line rejection
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0
.param electrode_offset=0

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={gain_hi}

* electrodes, their DC offset, and the input drive
Vcm cm vssa dc 0.5
Vdp srcp cm dc {electrode_offset/2} ac 0.5
Vdn srcn cm dc {-electrode_offset/2} ac 0.5 180
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.control
ac dec 40 10 100meg
let gain = abs(v(out)-v(vssa))
meas ac gain_100k find gain at=100k
meas ac gain_10k find gain at=10k
meas ac gain_50 find gain at=50
meas ac gain_500k find gain at=500k
meas ac gain_1m find gain at=1meg

* phase of the output against the source, for the datasheet
let phase = 180/pi*cph(v(out)-v(vssa))
meas ac phase_10k_deg find phase at=10k
meas ac phase_100k_deg find phase at=100k
meas ac phase_500k_deg find phase at=500k
meas ac phase_1m_deg find phase at=1meg
let corner = gain_100k/sqrt(2)
meas ac bw_hz when gain=corner fall=last
let bw_mhz = bw_hz/1e6
let rej_50hz_db = 20*log10(gain_10k/gain_50)
print bw_mhz rej_50hz_db
wrdata ac_gain.txt gain
.endc
.end
