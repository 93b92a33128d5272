* TIARA-BIOZ whole circuit with the counter running
.include fixture.spice
.include ../cells/tiara_bioz.spice
.include ../build/counter.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0
* the input level that gives the same output swing at either gain
.param gain_nom={gain_hi > 0.5 ? 80 : 20}
.param line_phase=90

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={gain_hi}

* line pickup at one of its peaks, and 200 mVpp of signal at the output
Vcm cm 0 dc 0.5 sin(0.5 0.05 50 0 0 {line_phase})
Vdp srcp cm dc 0 sin(0 {2.5e-3*20/gain_nom} 100k)
Vdn srcn cm dc 0 sin(0 {2.5e-3*20/gain_nom} 100k 0 0 180)
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

* counter at 10 MHz, held in reset through the operating point
Vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 200n 0 202n {vdd})
Rrst rst_src rst_n 1k
Xcount clk rst_n q0 q1 q2 q3 q4 q5 q6 q7 vddl vssl counter
Cq0 q0 vssl 5f
Cq1 q1 vssl 5f
Cq2 q2 vssl 5f
Cq3 q3 vssl 5f
Cq4 q4 vssl 5f
Cq5 q5 vssl 5f
Cq6 q6 vssl 5f
Cq7 q7 vssl 5f

* KLU gives the same waveform as the default solver, sooner
.options klu
.control
save v(out) v(vssa) v(srcp) v(srcn) v(q7)
* 5 us to settle from the operating point, then one signal period for the fit
tran 5n 15u
let output = v(out)-v(vssa)
let source = v(srcp)-v(srcn)
wrdata main_wave.txt output source
meas tran q7_rise when v(q7)=0.9 rise=1
let q7_rise_us = q7_rise*1e6
print q7_rise_us
.endc
.end
