* TIARA-BIOZ start-up from a supply ramp
.include fixture.spice
.include ../cells/tiara_bioz.spice

.param vdd=1.8
.param larger_on_inp=0
.param gain_hi=0
.param electrode_offset=0

* supply and bias ramp from zero
Vsup supply 0 pwl(0 0 20u {vdd})
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias pwl(0 0 20u 10u)
Vref vref_src vssa pwl(0 0 20u 0.5)
Rref vref_src vref 1k
* the range select comes up with the supply
Vgain gsel_src vssa pwl(0 0 20u {1.8*gain_hi})
Rgain gsel_src gsel 1k

* line pickup and electrode offset on the inputs
Vcm cm vssa dc 0 sin(0.5 0.05 50)
Vop srcp cm dc {electrode_offset/2}
Von srcn cm dc {-electrode_offset/2}
Xep srcp inp electrode scale={1+0.1*larger_on_inp}
Xen srcn inn electrode scale={1.1-0.1*larger_on_inp}

Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.control
save v(out) v(vref)
tran 1u 6m 0 5u uic
let distance = abs(v(out) - v(vref))

* take the first point after the last one outside 10 mV
let outside = distance gt 0.01
let last_outside = vecmax(outside * time)
let after = time gt last_outside
let settle_ms = 0
if last_outside > 0
  let settle_ms = 1e3 * vecmin(time + 1 - after)
end

* A run that ends outside the band reads its length plus 10 ms, so that it fails
* wherever its last crossing fell.
let final = length(distance) - 1
let final_mv = 1e3 * distance[final]
if distance[final] > 0.01
  let settle_ms = 1e3 * time[final] + 10
end
print settle_ms final_mv
.endc
.end
