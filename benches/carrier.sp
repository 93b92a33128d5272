* TIARA-BIOZ high-pass corner with a full-scale carrier present
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0
* the input level that gives the same output swing at either gain
.param gain_nom={gain_hi > 0.5 ? 80 : 20}

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={gain_hi}

* 200 mVpp carrier at 100 kHz, and a 2 mV differential step at 20 us
Vcm cm vssa dc 0.5
Vdp srcp cm dc 0 sin(0 {2.5e-3*20/gain_nom} 100k)
Vdn srcn cm dc 0 sin(0 {2.5e-3*20/gain_nom} 100k 0 0 180)
Vstep step srcp pwl(0 0 20u 0 20.1u {2e-3*20/gain_nom})
Xep step inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

* The servo pulls the 40 mV output step back with the high-pass time constant.
* Sampling at the same carrier phase every period leaves the step's decay alone.
* KLU gives the same waveform as the default solver, sooner
.options klu
.tran 10n 200u 0 20n
.meas tran base find v(out) at=15u
.meas tran early find v(out) at=45u
.meas tran late find v(out) at=195u
.meas tran tau_s param='150u/ln((early-base)/(late-base))'
.meas tran fhp_khz param='1/(2*3.14159265*tau_s)/1e3'
.meas tran rej_50hz_db param='10*log10((1+(fhp_khz*1e3/50)**2)/(1+(fhp_khz*1e3/10e3)**2))'
.end
