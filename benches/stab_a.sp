* TIARA-BIOZ loop A stability, opened at d2/d2s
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

* quiet inputs
Vcm cm vssa dc 0.5
Xep cm inp electrode scale={1+0.1*larger_on_inp}
Xen cm inn electrode scale={1.1-0.1*larger_on_inp}

* amplifier as in tiara_bioz, with loop A broken between d2 and d2s
Xbias ibias nbias vdda vssa bias
Xcore inp inn s3 s4 d2 d2s nbias vdda vssa input_core
Xcomp d2 vssa comp_a
Xout fb vref s3 s4 e1 e2 nbias vdda vssa gm_out
Xb e1 e2 out gsel nbias vdda vssa amp_b
Xservo fb vref e1 e2 nbias vdda vssa servo
Xdiv out vref fb gsel nbias vdda vssa fb_div
Xload out vssa load

* Middlebrook probe, voltage and current injection
Vprobe d2s d2 dc 0 ac 1
Iprobe vssa d2s dc 0 ac 0

.control
ac dec 20 10 1g
let tv = -v(d2)/v(d2s)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
let ti = ac2.i(vprobe)/(1-ac2.i(vprobe))
let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
meas ac dc_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_deg find loop_deg when loop_db=0 fall=last
let pm_deg = 180+phase_deg
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz
.endc
.end
