* TIARA-BIOZ input-referred noise from 10 Hz to 100 MHz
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
Rref vref_src vref 1k noisy=0
Xrange gsel vssa range_select level={gain_hi}

* noiseless electrodes, so the density is the amplifier's own
Vcm cm vssa dc 0.5
Vdiff srcp cm dc 0 ac 1
Xep srcp inp electrode scale={1+0.1*larger_on_inp} noisy=0
Xen cm inn electrode scale={1.1-0.1*larger_on_inp} noisy=0

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.control
noise v(out,vssa) vdiff dec 20 10 100meg
setplot noise1
let density = inoise_spectrum

* Read the spot figures by index, because meas does not work on a noise plot.
* Points 80 and 100 of this sweep fall at 100 kHz and 1 MHz.
let noise_100k_nv = density[80]*1e9
let noise_1m_nv = density[100]*1e9
let noise_100k_hz = frequency[80]
let noise_1m_hz = frequency[100]
print noise_100k_nv noise_1m_nv noise_100k_hz noise_1m_hz
set wr_vecnames
wrdata noise_sweep.txt density
.endc
.end
