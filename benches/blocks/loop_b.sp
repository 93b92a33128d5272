Loop B block bench
.param vdd=1.8

* Run it through signoff, which supplies the corner's models and temperature:
* signoff sim signoff/tiara_bioz.toml loop_b --corner ss_cold

* blocks under test
.include ../../cells/gm_out.spice
.include ../../cells/amp_b.spice

* supply and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vamp vdd_b vdd 0
Ibias vdd ibias 10u
Vref vref_s vss 0.5
Rref vref_s vref 1k

* bias reference as in the bias cell
XMb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XRf ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=54
XCf1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCf2 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail references
XMn1 pg nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 10 uA
XMn2 pc nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMpr pr pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=14.5 as=14.5 pd=101.4 ps=101.4 $ weak inversion, 1/15 of a tail
XMpq pg pc pr vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=14.5 as=14.5 pd=101.4 ps=101.4
XMpb pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/10 width leaves about 0.2 V across the mirror device

* tails I3 and I4
XMt3 t3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=1 nf=60 ad=176.9 as=176.9 pd=1238 ps=1238 $ 150 uA, holds within 1 % down to 0.2 V of headroom
XMq3 s3 pc t3 vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5 nf=60 ad=176.9 as=176.9 pd=1238 ps=1238 $ about 5 MOhm out at tt
XMt4 t4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=1 nf=60 ad=176.9 as=176.9 pd=1238 ps=1238
XMq4 s4 pc t4 vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5 nf=60 ad=176.9 as=176.9 pd=1238 ps=1238

* R2, which lies in the input core, between the tails
XR2a s3 r2a vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2b r2a r2b vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2c r2b r2c vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2d r2c r2d vss sky130_fd_pr__res_high_po_5p73 l=16.3
XR2e r2d s4 vss sky130_fd_pr__res_high_po_5p73 l=16.3

* differential tail current
Id s4 s3 dc 0 sin(0 20u 1meg)

* servo stand-in
XMs1 e1 nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ 80 uA, half the correction tail
XMs2 e2 nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61

* loop, opened at fb
XG fb vref s3 s4 e1 e2 nbias vdd vss gm_out
* range select, low for gain 20 (this bench has no divider)
Vgsel gsel vss 0
XA e1 e2 out gsel nbias vdd_b vss amp_b
Vinj fb out dc 0 ac 1
Cl out vss 2p
Cs out vss 0.1p

* wire estimates
Cw_ibias ibias vss 20f
Cw_nbias nbias vss 60f
Cw_pg pg vss 20f
Cw_pc pc vss 20f
Cw_pr pr vss 10f
Cw_t3 t3 vss 20f
Cw_t4 t4 vss 20f

.options noinit

.control
echo "loop_b: operating point"
op
let idd_ua = -i(vamp)*1e6
print v(out) v(e1) v(e2) v(s3) v(s4) idd_ua

echo "loop_b: loop gain"
ac dec 40 1 1g
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let amp_db = db(v(out)/(v(e1)-v(e2)))
meas ac dc_gain_db find amp_db at=10
meas ac ugf_hz when loop_db=0
meas ac ph_ugf find loop_ph at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ph_ugf
print dc_gain_db ugf_mhz pm_deg

echo "loop_b: dc transfer"
dc Id -50u 50u 1u
let x = (vector(101) - 50)*1u
let y = v(out)
* Fit only the points inside 0.3 to 0.7 V, because R2 moves with the corner
let inside = (y ge 0.3) and (y le 0.7)
let share = mean(inside)
let xm = mean(inside*x)/share
let ym = mean(inside*y)/share
let slope = mean(inside*(x - xm)*(y - ym))/mean(inside*(x - xm)*(x - xm))
let gain_kohm = slope/1e3
let lin_err_mv = 1e3*vecmax(inside*abs(y - ym - slope*(x - xm)))
let out_min = vecmin(y)
let out_max = vecmax(y)
print gain_kohm lin_err_mv out_min out_max

* scale the sine to 200 mVpp at out
let swing = 0.1/slope
set amplitude = $&swing

echo "loop_b: 1 MHz, 200 mVpp"
alter @id[sin] = [ 0 $amplitude 1meg ]
tran 0.5n 10u 5u
linearize v(out)

* Keep exactly five periods, the last sample would repeat the first
let n = length(time) - 2
let t = time[0,$&n]
let y = v(out)[0,$&n]
let w = 2*pi*1e6
let h1 = sqrt(mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2)*2
let h2 = sqrt(mean(y*cos(2*w*t))^2 + mean(y*sin(2*w*t))^2)*2
let h3 = sqrt(mean(y*cos(3*w*t))^2 + mean(y*sin(3*w*t))^2)*2
let h4 = sqrt(mean(y*cos(4*w*t))^2 + mean(y*sin(4*w*t))^2)*2
let h5 = sqrt(mean(y*cos(5*w*t))^2 + mean(y*sin(5*w*t))^2)*2
let thd_pct = 100*sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1
let out_pp_mv = 1e3*(vecmax(y) - vecmin(y))
let tran_gain_ratio = h1/0.1
print out_pp_mv thd_pct tran_gain_ratio
.endc

.end
