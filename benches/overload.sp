* TIARA-BIOZ recovery from input overload
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0

* overload 1 is +200 mV differential, 2 is -200 mV and 3 a 0.3 V common-mode step
.param overload=1
.param diff_step={overload == 1 ? 0.2 : overload == 2 ? -0.2 : 0}
.param cm_step={overload == 3 ? 0.3 : 0}
.param t_on=50u
.param t_off=350u

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={gain_hi}

* line pickup, then a 300 us overload with 1 us edges
Vcm cm vssa dc 0.5 sin(0.5 0.05 50)
Vcs cms cm pwl(0 0 {t_on} 0 {t_on+1u} {cm_step} {t_off} {cm_step} {t_off+1u} 0)
Vdp srcp cms pwl(0 0 {t_on} 0 {t_on+1u} {diff_step/2} {t_off} {diff_step/2} {t_off+1u} 0)
Vdn srcn cms pwl(0 0 {t_on} 0 {t_on+1u} {-diff_step/2} {t_off} {-diff_step/2} {t_off+1u} 0)
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam cm_step={cm_step}

* KLU gives the same waveform as the default solver, sooner
.options klu
.control
save v(out) v(xdut.xcore.na1) v(xdut.xcore.na2)
tran 1u 2.5m

* take the level from the settled output before the overload
meas tran level avg v(out) from=10u to={t_on}
let distance = abs(v(out) - level)

* A differential overload is timed from its release. The common-mode step is timed
* from its first edge, since the amplifier must ride through it.
if cm_step = 0
  let start = t_off
else
  let start = t_on
end

* time the last excursion beyond 10 mV
let outside = (distance gt 0.01) and (time gt start)
let last_outside = vecmax(outside * time)
let recovery_ms = 0
if last_outside > start
  let recovery_ms = (last_outside - start) * 1e3
end

* Add 10 ms when the run ends outside the band, so that it fails wherever its
* last crossing fell.
let final = length(distance) - 1
if distance[final] > 0.01
  let recovery_ms = recovery_ms + 10
end

* report the lower of A's load nodes, near 0 V while latched
let na1 = v(xdut.xcore.na1)
let na2 = v(xdut.xcore.na2)
let na_low_mv = 1e3 * na1[final]
if na2[final] < na1[final]
  let na_low_mv = 1e3 * na2[final]
end
print recovery_ms na_low_mv
.endc
.end
