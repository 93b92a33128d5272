Servo block bench
.param vdd=1.8
.param ioff=0 rhold=1 rsweep=1e15

* Run it through signoff, which supplies the corner's models and temperature:
* signoff sim signoff/tiara_bioz.toml servo_ota --corner ss_cold
.include ../../cells/servo.spice

* supplies
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* bias reference
Ibias vdd nbias 10u
XMb0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

* reference and output drive
Vref vrefs 0 0.5
Rref vrefs vref 1k
Vout outs 0 0.5
Rout outs out 1k
Cout out 0 2p

* load mirror, 140 uA per side
XMm0 mirror nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMm1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XMm2 feed1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=21.03 as=21.03 pd=153.1 ps=153.1
XMm3 feed2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=1 nf=28 ad=21.03 as=21.03 pd=153.1 ps=153.1

* e loads
XMl1 feed1 feed1 0 0 sky130_fd_pr__nfet_01v8 w=320 l=2 nf=16 ad=49.3 as=49.3 pd=344.9 ps=344.9
XMl2 feed2 feed2 0 0 sky130_fd_pr__nfet_01v8 w=320 l=2 nf=16 ad=49.3 as=49.3 pd=344.9 ps=344.9

* input-stage imbalance
* These sources stand for the offset current the servo cancels in the amplifier. They stay
* at zero except in the +/-110 uA runs, where they keep the load diodes near 60 uA.
Ioff1 vdd feed1 {ioff}
Ioff2 vdd feed2 {-ioff}

* current probes
Ve1 feed1 e1 0
Ve2 feed2 e2 0

XS out vref e1 e2 nbias vdds 0 servo

* integrator access
* Rhold ties both integrator nodes to the fixed gate for the Gm_i runs. Rsweep drives them
* apart by vsweep about the fixed gate for the correction-pair runs. Both open to 1e15 Ohm
* when the integrator must float under its common-mode feedback.
Eholdp holdp 0 xs.vfix 0 1
Rholdp holdp xs.vintp {rhold}
Eholdn holdn 0 xs.vfix 0 1
Rholdn holdn xs.vintn {rhold}
Vsweep sweeps 0 0 ac 1
Bsweepp sweepp 0 v=v(xs.vfix)+v(sweeps)/2
Bsweepn sweepn 0 v=v(xs.vfix)-v(sweeps)/2
Vprobe sweepp probe 0
Rsweepp probe xs.vintp {rsweep}
Rsweepn sweepn xs.vintn {rsweep}

.control
set noaskquit

* operating point with the integrator held at the fixed gate
echo "servo_ota: operating point"
op
let idd = -i(vdds)*1e6
set vf = "$&v(xs.vfix)"
echo "vfix_v = $vf"
echo "idd_ua = $&idd"

* sweep out across the output range
echo "servo_ota: Gm_i sweep"
dc vout 0.2 0.8 1m
let iint = (i(eholdp)-i(eholdn))/2
let gint = deriv(iint)
meas dc vbal when iint=0
meas dc g0 find gint at=vbal
meas dc ghigh find gint at=0.7
meas dc glow find gint at=0.3
set vb = "$&vbal"
let gmi = g0*1e6
set gi = "$&gmi"
let ratio = min(ghigh, glow)/g0
let vos = (vbal-0.5)*1e3
echo "gm_i_us = $&gmi"
echo "gm_i_ratio_200mv = $&ratio"
echo "ota_vos_mv = $&vos"

* sweep the integrator at balance
echo "servo_ota: correction pair at balance"
alterparam rhold=1e15
alterparam rsweep=1
reset
dc vsweep -1.4 1.4 2m
let diff = i(ve1)-i(ve2)
let gs = deriv(diff)
meas dc vs0 when diff=0
meas dc gs0 find gs at=vs0
let gms = gs0*1e6
set gsb = "$&gms"
echo "gm_s_us = $&gms"

* steer +110 uA
echo "servo_ota: correction pair at +110 uA"
alterparam ioff=55u
reset
dc vsweep -1.4 1.4 2m
let diff = i(ve1)-i(ve2)
let gs = deriv(diff)
meas dc vsp when diff=110u
meas dc gsp find gs at=vsp
let gmsp = gsp*1e6
set vp = "$&vsp"
echo "gm_s_p110_us = $&gmsp"
echo "vdiff_p110_v = $&vsp"

* steer -110 uA
echo "servo_ota: correction pair at -110 uA"
alterparam ioff=-55u
reset
dc vsweep -1.4 1.4 2m
let diff = i(ve1)-i(ve2)
let gs = deriv(diff)
meas dc vsn when diff=-110u
meas dc gsn find gs at=vsn
let gmsn = gsn*1e6
set vn = "$&vsn"
echo "gm_s_n110_us = $&gmsn"
echo "vdiff_n110_v = $&vsn"

* integrator capacitance at balance
echo "servo_ota: integrator capacitance"
alterparam ioff=0
reset
alter vsweep dc = 0
ac lin 1 1k 1k
let cint = imag(i(vprobe))/(2*pi*1e3)*1e12
set ci = "$&cint"
echo "c_int_pf = $&cint"

* float the integrator and sweep out finely
echo "servo_ota: OTA gain"
alterparam rsweep=1e15
reset
let lo = $vb - 1m
let hi = $vb + 1m
dc vout $&lo $&hi 1u
let vi = v(xs.vintp)-v(xs.vintn)
let av = deriv(vi)
meas dc x0 when vi=0
meas dc a0 find av at=x0
meas dc xp when vi=$vp
meas dc ap find av at=xp
meas dc xn when vi=$vn
meas dc an find av at=xn
let gdb = 20*log10(a0)
let gmin = 20*log10(min(a0, min(ap, an)))
let vmin = minimum(vi)
let vmax = maximum(vi)
echo "ota_gain_db = $&gdb"
echo "ota_gain_min_db = $&gmin"
echo "vdiff_min_v = $&vmin"
echo "vdiff_max_v = $&vmax"

* corner from the measured figures
let fhp = $gsb*$gi*1e-12*2.7e3/(2*pi*$ci*1e-12)/1e3
echo "fhp_khz = $&fhp"
echo "servo_ota: done"
.endc
.end
