* TIARA-BIOZ distortion at 100 kHz
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0
* the input level that gives the same output swing at either gain
.param gain_nom={gain_hi > 0.5 ? 80 : 20}
.param swing_mvpp=200

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={gain_hi}

* swing_mvpp at the output, half of the input on each side
Vcm cm vssa dc 0.5
Vdp srcp cm dc 0 sin(0 {swing_mvpp*1e-3/(4*gain_nom)} 100k)
Vdn srcn cm dc 0 sin(0 {swing_mvpp*1e-3/(4*gain_nom)} 100k 0 0 180)
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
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
