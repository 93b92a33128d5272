* Bench fixture

* electrode, 1 kOhm in series with 51 kOhm || 47 nF
* scale = 1.1 gives exactly 10% more impedance at every frequency. The benches put
* the larger electrode on inn, or on inp with larger_on_inp = 1.
.subckt electrode a b scale=1 noisy=1
Rs a m {1k*scale} noisy={noisy}
Rp m b {51k*scale} noisy={noisy}
Cp m b {47n/scale}
.ends electrode

* supply grid, 1 Ohm shared and 2 Ohm to each block on both rails
.subckt grid supply vdd_amp vss_amp vdd_logic vss_logic
Rdd supply vdd_grid 1
Rda vdd_grid vdd_amp 2
Rdl vdd_grid vdd_logic 2
Rss 0 vss_grid 1
Rsa vss_grid vss_amp 2
Rsl vss_grid vss_logic 2
.ends grid

* sampling load
.subckt load out vss
Cs out vss 2p
.ends load

* range select from the chip's logic: a 1.8 V CMOS level through 1 kOhm, high for gain 80
.subckt range_select gsel vss level=0
Vg src vss dc {1.8*level}
Rg src gsel 1k
.ends range_select
