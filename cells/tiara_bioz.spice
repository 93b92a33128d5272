* TIARA-BIOZ top level
.include bias.spice
.include input_core.spice
.include comp_a.spice
.include gm_out.spice
.include amp_b.spice
.include servo.spice
.include fb_div.spice

.subckt tiara_bioz inp inn vref ibias gain_hi out vdd vss
Xbias ibias nbias vdd vss bias
Xcore inp inn s3 s4 d2 d2 nbias vdd vss input_core
Xcomp d2 vss comp_a
Xout fb vref s3 s4 e1 e2 nbias vdd vss gm_out
Xb e1 e2 out gain_hi nbias vdd vss amp_b
Xservo fb vref e1 e2 nbias vdd vss servo
Xdiv out vref fb gain_hi nbias vdd vss fb_div

* wire estimates
Cw_s3 s3 vss 100f
Cw_s4 s4 vss 100f
Cw_e1 e1 vss 60f
Cw_e2 e2 vss 60f
Cw_d2 d2 vss 30f
Cw_out out vss 80f
Cw_fb fb vss 40f
Cw_gain_hi gain_hi vss 20f
Cw_vref vref vss 80f
Cw_nbias nbias vss 100f
.ends tiara_bioz
