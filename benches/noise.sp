* TIARA-BIOZ input-referred noise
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
Rref vref_src vref 1k noisy=0
Xrange gsel vssa range_select level={gain_hi}

* noiseless electrodes, so the figure is the amplifier's own
Vcm cm vssa dc 0.5
Vdiff srcp cm dc 0 ac 1
Xep srcp inp electrode scale={1+0.1*larger_on_inp} noisy=0
Xen cm inn electrode scale={1.1-0.1*larger_on_inp} noisy=0

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.control
noise v(out,vssa) vdiff lin 1 100k 100k
setplot noise1
let noise_100k_nv = inoise_spectrum*1e9
print noise_100k_nv
.endc
.end
