* TIARA-BIOZ settling after a change of gain range
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0
.param t_first=0.4m
.param t_second=0.8m
.param t_stop=1.2m

* supply and bias
Vsup supply 0 dc {vdd}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k

* The range starts at gain_hi, changes at t_first and changes back at t_second,
* with 1 ns edges from the logic through 1 kOhm.
.param gsel_start={1.8*gain_hi}
.param gsel_other={1.8*(1-gain_hi)}
Vgain gsel_src vssa pwl(0 {gsel_start} {t_first} {gsel_start} {t_first+1n} {gsel_other}
+ {t_second} {gsel_other} {t_second+1n} {gsel_start})
Rgain gsel_src gsel 1k

* quiet inputs with the line pickup
Vcm cm vssa dc 0.5 sin(0.5 0.05 50)
Xep cm inp electrode scale={1+0.1*larger_on_inp}
Xen cm inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.csparam gain_hi={gain_hi}
.csparam t_first={t_first}
.csparam t_second={t_second}
.csparam t_stop={t_stop}

* KLU gives the same waveform as the default solver, sooner
.options klu
.control
save v(out)
tran 0.1u $&t_stop 0 1u

* take each range's level from its last 20 us
meas tran level_start avg v(out) from={t_first-20u} to={t_first}
meas tran level_other avg v(out) from={t_second-20u} to={t_second}
meas tran level_back avg v(out) from={t_stop-20u} to={t_stop}
meas tran end_start find v(out) at={t_first}
meas tran end_other find v(out) at={t_second}
meas tran end_back find v(out) at={t_stop}

* time the last excursion beyond 10 mV in each range
let outside = (abs(v(out) - level_start) gt 0.01) and (time lt t_first)
let start_us = vecmax(outside * time) * 1e6
let outside = (abs(v(out) - level_other) gt 0.01) and (time gt t_first) and (time lt t_second)
let last_outside = vecmax(outside * time)
let first_us = 0
if last_outside > t_first
  let first_us = (last_outside - t_first) * 1e6
end
let outside = (abs(v(out) - level_back) gt 0.01) and (time gt t_second)
let last_outside = vecmax(outside * time)
let second_us = 0
if last_outside > t_second
  let second_us = (last_outside - t_second) * 1e6
end

* A range has settled only when the output holds the band over its second half and
* ends inside it. An edge into a range that has not, or out of a start that has not,
* reads the range's length plus 1 ms, so that it fails wherever its last crossing fell.
* The start can come from a transient operating point when the DC solution fails.
let start_length_us = t_first * 1e6
let first_length_us = (t_second - t_first) * 1e6
let second_length_us = (t_stop - t_second) * 1e6
let start_held = (start_us lt start_length_us / 2) and (abs(end_start - level_start) lt 0.01)
if (first_us > first_length_us / 2) or (abs(end_other - level_other) > 0.01) or (start_held = 0)
  let first_us = first_length_us + 1000
end
if (second_us > second_length_us / 2) or (abs(end_back - level_back) > 0.01)
  let second_us = second_length_us + 1000
end

* name the edges by their direction
let first_step_mv = (level_other - level_start) * 1e3
let second_step_mv = (level_back - level_other) * 1e3
if gain_hi > 0.5
  let rise_us = second_us
  let fall_us = first_us
  let rise_step_mv = second_step_mv
  let fall_step_mv = first_step_mv
else
  let rise_us = first_us
  let fall_us = second_us
  let rise_step_mv = first_step_mv
  let fall_step_mv = second_step_mv
end
let settle_us = rise_us
if fall_us > rise_us
  let settle_us = fall_us
end
print rise_us fall_us settle_us rise_step_mv fall_step_mv
.endc
.end
