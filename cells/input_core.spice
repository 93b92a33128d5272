* Input core
.include gm_in.spice
.include amp_a.spice

.subckt input_core inp inn s3 s4 d2 d2s nbias vdd vss
Xgm inp inn s1 s2 d1 d2 nbias vss gm_in
Xa d1 d2s s1 s2 s3 s4 nbias vdd vss amp_a
.ends input_core
