# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the deck that gave them. Scratch decks that are not in the repository are described by what they held.

## Loop A gain far below plan

With plain diode loads in amplifier A and the cascodes as planned, the whole amplifier gave 18.04 V/V at 100 kHz (tt, scratch deck of input_core and gm_out with loop B closed by an ideal stand-in). Loop A's DC loop gain was 10 instead of at least 250.

Cause: the short pfet_01v8 devices (L = 0.15 um) have gm/gds near 7, so the bootstrapped cascode gives d2 about 78 kOhm instead of a few hundred, and the 2 um NMOS mirror adds 70 kOhm in parallel. The d2 swing that loop A needs then reaches Mi2's source-gate voltage through the cascode's DIBL, about 1/50 of the swing, and this term sets the gain error.

Fix: a cross-coupled pair at 3/4 of the diode size in amplifier A's loads raises its differential gain about fourfold while the common mode stays diode-loaded. Two small NMOS devices (Mj1/Mj2, 40/2) add replica current that follows d1 and d2, so the cascode gate moves with the drain and cancels the DIBL path. The gain came to 19.87 to 20.23 V/V over the five corners with the stand-in (same scratch deck), and 20.08 V/V at tt with amplifier B in place (ac bench without the servo).

## Miller capacitor in loop A had no effect

A Miller capacitor from d2s to amplifier A's load node na1 left the unity-gain frequency at 31 MHz with a negative phase margin, whatever its size (1.8 to 14 pF).

Cause: the other load node, na2, kept a fast path around the loop.

Fix: the dominant pole sits at d2 with 32 pF of MIM to vss (18 units of 30 x 30 um). Loop A then crosses at 5.6 MHz with 63 degrees at tt (stab_a).

## Zero-current state of the output transconductor

The operating point of gm_out settled with no current in Mo1 (e1 at 0.24 V, s3 near vdd).

Cause: the replica diodes' current sinks took their gate from the stage's own load diode, so with no current in the stage the cascode gate floated up and held it off.

Fix: every replica sink is a copy of nbias (10 uA). gm_in and gm_out gained an nbias port for it.

## Bias port left open

The first bias cell put the reference diode on nbias and left ibias unconnected, so the operating point failed with a singular matrix at ibias.

Fix: the diode sits on ibias, and nbias is taken through a 50 kOhm, 3.6 pF filter.

## Cascode headroom at fast PMOS and 70 C

With a 4/0.2 um replica and 320/2 um NMOS loads, the half circuit of Mi at fs 70 C with the input at 0.445 V left the cascode 30 to 40 mV (scratch half-circuit deck, replica and load swept).

Cause: at fast PMOS and 70 C, Mi's source-gate voltage falls to about 0.44 V, so only 0.30 V lies between s1 and the 0.58 V mirror node, and the replica asked 0.26 V of it for Mi.

Fix: the replica is 8/0.18 um (about 0.2 V across Mi) and the loads are 1280/2 um (38 to 70 mV lower Vgs). The replica later became 32/0.22 um for CMRR, at nearly the same voltage. The headroom bench gives the least cascode source-drain voltage over a 200 mVpp output period with the common mode at its trough: 137 mV at fs, 70 C, 1.7 V (run outside CI on the cells of c9625b4) and 151 mV at ff_hot (CI run of c9625b4).

## Counter miscounted on transistors

Driven with a 1 ns clock edge through 50 Ohm, the counter skipped counts in 23 of 135 cycles (scratch deck of the counter alone through the supply grid, tt, 2 ns step). The result changed with the step size, and 0.3 ns edges counted correctly.

Cause: the slow edge at the flip-flops' clock pins races their hold time.

Fix: synthesis drives the clock pins through one sky130_fd_sc_hd__clkbuf_4, as a clock tree would. The counter then counted every cycle through a full wrap (27 us, 2 ns step, and 3 us at 0.5 ns).

## Servo noise and supply rejection

With the first servo in the whole amplifier, noise_100k_nv read 54.8 nV/rtHz and psrr_10k_db 51.2 dB at tt (noise and psrr benches).

Cause: the correction pair turns anything on its fixed gate (vfix) into output current. The 1 uA copy that biases vfix (0.8/1 um) had flicker noise and moved with the supply through its own drain voltage, and the integrator capacitor held only the other gate still.

Fix: the integrator capacitor returns to vfix instead of vss, so noise and ripple on vfix reach both gates of the pair alike. noise_100k_nv fell to 17.1 nV/rtHz and psrr_10k_db rose to 88.2 dB at tt. A 1 MOhm, 10 pF filter on vfix with a self-cascoded bias copy was tried first; it gave 18.6 nV/rtHz and 70.1 dB and was dropped for the simpler fix.

## CMRR under mismatch at ff_hot

cmrr_100k_mismatch missed in one draw, 63.99 dB at ff_hot sample 14, while every other corner stayed above 82 dB (CI run of fcc9fbf).

Cause, as far as it was traced: a 5 mV threshold shift on single devices at ff_hot (cmrr deck with delvto altered one device at a time) moved CMRR least for the tails and the output side (77 dB) and most for the replica chain of the input cascodes: Mr1 57 dB, Mk1 53.7 dB, Mj1 53.8 dB. Under common mode the cascode gate node g1 moves with the input, so the sinks' source-drain voltage (about 0.2 V) moves too, and their output conductance (3.3 uS for the 8/1 um sink) changes the replica current on each side differently.

Attempt 1: sinks of 32/4 um. They carry about twice the current of the 8/1 um copy, so the operating point moved. CMRR fell to 52.8 dB at ff_hot, and the gain to 19.36 V/V (cmrr and ac benches, mismatch runs). Reverted. A sink of 18/4 um carries the same 10 uA but still shows 1.7 to 5.9 uS at 0.15 to 0.3 V.

Attempt 2: the replica diodes grew from 8/0.18 to 32/0.22 um (four fingers), which keeps their operating point within 11 mV at tt, fs 70 C and ff 70 C (half-circuit deck) and cuts their offset about 2.2 times, and the sinks became 18/4 um at the same 10 uA. The worst mismatch sample at ff_hot rose to 66.5 dB, with the other corners at 82 dB or more, but the gain at ff_hot fell so that its lowest sample read 19.58 V/V. Mj1 to Mj4 went from 26 to 29 um to recentre it: the mismatch runs then read 19.65 to 20.20 V/V over the five corners and 66.0 dB at ff_hot (ac and cmrr benches through signoff sim). At 31 um the gain margin grew to 19.70 V/V but CMRR fell to 65.7 dB, so 29 um was kept. Both rows now pass with thin margins at ff_hot.

## An operating point with amplifier A latched

In one mismatch draw of a trial netlist (PMOS devices in place of Mj1/Mj2, ff_hot), the second AC analysis of the cmrr deck settled at an operating point with na1 near 0 V, master 1 off and d2 at 6 mV, and printed -5.7 dB. An operating point and a 200 us transient from nodesets near that state both returned to the normal point, and no run of the committed netlist has shown it. The cross-coupled pair in amplifier A's loads is the likely seat of such a state. The overload bench (next entry) drives A into that latch and back out of it.

## Recovery from overload

The overload bench drives the whole amplifier from its operating point, with line pickup, through a 300 us overload at the electrode sources with 1 us edges. Overload 1 and 2 are 200 mV differential of either sign, and overload 3 is a 0.3 V common-mode step. The output's own level is averaged over the 40 us before the overload, because the servo's offset leaves it anywhere from -16.0 to +18.0 mV off vref (300 samples at ff_hot). Recovery is the time until the output stays within 10 mV of that level, counted from the release of a differential overload and from the first edge of the common-mode step. A run still outside the band at its end reads 10 ms more than its remaining length.

During a differential overload amplifier A's cross-coupled load latches, and the servo integrator winds up. For overload 1, na2 sat at 4 mV at tt and 7 mV in ff_hot samples 25 and 258, and it came back within 10 us of the release. The latch released in every run, since the lower of na1 and na2 sat at 634 mV or more at the end of each (na_low_mv). Recovery is set by the integrator instead. At ff_hot it winds up to 1.89 V, close to the supply, and the correction pair then steers its full current and holds the output 80 to 120 mV below its level. The degenerated OTA sees only that error, so the integrator runs back slowly. The common-mode step never moved the output out of the band.

| overload | five corners | worst of 30 samples at tt, ss_cold, ss_hot and ff_cold | 300 samples at ff_hot |
|---|---|---|---|
| 1, +200 mV | 0.62 to 0.80 ms (ss_hot) | 1.03 ms (ss_hot) | 0.65 to 1.70 ms, median 0.78 ms, 9 samples above 1 ms |
| 2, -200 mV | 0.59 to 0.77 ms (ss_cold) | 0.81 ms (ss_cold) | 0.56 to 0.63 ms |
| 3, +0.3 V common mode | 0 | not run | 0 |

The slowest sample is 258 (overload 1, ff_hot). Its integrator holds 1.89 V until the release, falls to 1.49 V at 1 ms and 1.08 V at 2 ms, and the output comes back at 2.05 ms, 1.70 ms after the release. A first version of the deck that stopped at 2 ms left this sample outside the band at its end, so the run now lasts 2.5 ms. Seeds 1 to 30 at ff_hot reach 1.32 ms (sample 25).

The limit of both overload rows is 2 ms. It covers the slowest of the 300 samples at ff_hot with 15% to spare and leaves the nominal corners at 2.5 times their figure. The 2.15 ms that follow the release are longer than the limit, so a late recovery is still timed and not only flagged. The mismatch row runs at ff_hot because the integrator winds up furthest there.

A step of -0.3 V in place of +0.3 V also left the output in the band at the five corners (a copy of the deck with the sign changed). Counted from the start of the overload, 300 us before its release, the five corners read 0.9 to 1.1 ms.

The figures come from the cells of 5bde280 (schematic) through these runs:

- `signoff sim signoff/tiara_bioz.toml overload --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at overload=1,2,3`
- `signoff sim signoff/tiara_bioz.toml overload --corner ff_hot --samples 300 --at overload=1,2,3`
- `signoff sim signoff/tiara_bioz.toml overload --corner tt,ss_cold,ss_hot,ff_cold --samples 30 --at overload=1,2`

The two rows were then judged by `signoff run --only spec` on a configuration that held only the overload bench and these rows: 0.80 ms at ss_hot and 1.32 ms at ff_hot sample 25.

After the replica and drain-following changes (cells of 998c7dc, schematic) the same bench reads 0.59 to 0.80 ms over the five corners (ss_hot slowest) and at most 1.22 ms over 300 samples at ff_hot for the three overloads together, and na_low_mv stays at 636 mV or more over those 900 runs.

## Gain high at the fast corners

With Mj1/Mj2 at 40/2 um, the gain at 100 kHz read 20.44 V/V at ff_cold and the mismatch run reached 20.81 V/V there, while ss_cold sat at 20.02 V/V (ac bench through signoff sim, all five corners).

Cause: the drain-following replica current over-corrects where the devices are fast, so the correction that centres tt pushes ff high.

Fix: 26/2 um. The five corners then read 19.90 to 20.03 V/V with their mismatch runs inside 19.71 to 20.33 V/V (same bench), and the CI run of fcc9fbf gave 19.62 to 20.24 V/V over 150 samples. After the replica change for CMRR (above) the width became 29 um.

## CMRR beyond the first thirty seeds

With the first cut's cells merged into the input_core leaf (commit 5bde280), a 300-sample run of the cmrr bench at ff_hot read 64.46 dB at its worst sample, with 2 samples under 65 dB and 16 under 68 dB (`signoff sim signoff/tiara_bioz.toml cmrr --corner ff_hot --samples 300`). Seeds 1 to 30 had happened to miss the bad tail.

Cause: at ff_hot with the input common mode at its trough, the cascode gate g1 sits at 0.17 V, so the 18/4 um replica sink Mk1 ran in its linear region (9.2 uS at 9.4 uA, operating point of the gain_spread deck at ff_hot, vcm = 0.45 V). The replica current then followed the common mode, Mr1's source-gate voltage and so Mi1's drain voltage followed it, and Mi1 (gm/gds near 5) turned that into current. A mismatch between the two sides in any link of this chain gives a differential error.

Attempt 1: the sinks became 200/4 um in weak inversion, with a diode of the same size fed by a 16 uA copy of amplifier A's PMOS bias, so they stay saturated with 0.17 V across them. Worst of 300 at ff_hot: 69.91 dB, none under 68 dB (same command, cells of 5bde280 with this change alone).

Attempt 2: the drain-following devices became a PMOS pair with its own tail (next entry), and the replica diodes grew from 32/0.22 to 48/0.22 um, which raises g1 by a few tens of mV. Over 300 samples at each corner the worst CMRR is 78.37 dB (tt), 74.84 dB (ss_cold), 75.90 dB (ss_hot), 79.00 dB (ff_cold) and 79.78 dB (ff_hot), and the gain lies within 19.72 to 20.29 V/V (ac and cmrr benches, `--samples 300` at the five corners, cells of 998c7dc). The aims of no sample below 65 dB and none outside 19.7 to 20.3 V/V are met on the schematic.

## Gain moved with electrode offset and common mode

The gain at 100 kHz moved by 2.0% at ff_cold and 2.5% at ff_hot between the ends of the electrode offset (±10 mV) and of the input common mode (0.45 and 0.55 V), against 0.66% at tt (gain_spread bench, cells of 5bde280). THD was -60.8 dBc at tt and -49.6 dBc at ff_hot (CI run of c9625b4).

Attempt 1: the servo's correction was moved from e1/e2 to s3/s4, on the guess that the unequal Mo1/Mo2 currents left by an electrode offset (103 and 177 uA at ff_cold) made their 1/gm unequal. The offset dependence stayed (1.8% at ff_cold), and the gain fell by about 2%, because the correction pair's output conductance then loaded R2. Reverted.

Cause: the drain-following devices Mj1/Mj2 (29/2 um NMOS, gates on d1 and d2) ran in weak inversion at about 3 uA, so their transconductance, which is the strength of the cancellation that centres the gain, followed the d2 level exponentially. An electrode offset of ±10 mV makes amplifier A steer ±40 uA in the tails, which moves d2 by ∓13 mV from d1 at ff_cold, and Mj2's current went from 2.2 to 4.1 uA across that range. The 100 kHz signal at d2 modulated it in the same way, which was the distortion at the fast corners. At ff_hot the replica sinks in their linear region (previous entry) added a common-mode term and a second distortion path on the output side, where g3 follows the 200 mVpp output.

Fix: Mj1/Mj2 became a PMOS pair (20/0.25 um) with gates on d1 and d2, drains on g1 and g2, and an 8.5 uA tail. Its transconductance is set by the tail, and a 13 mV difference changes it by about 4%. gm_out has the same pair (on e1/e2), the same wide sinks and the same 48/0.22 um replicas, and gained a vdd port for their bias. The spread is now 0.09% (tt), 0.19% (ss_cold), 0.04% (ss_hot), 0.16% (ff_cold) and 0.29% (ff_hot), against the 0.5% of the gain_operating_point row, and THD reads -77.2, -63.0, -78.9, -75.5 and -71.0 dBc at the same corners (gain_spread and thd benches, cells of 998c7dc). Loop A's DC gain rose from 36 dB at tt to between 46 and 52 dB over the corners (stab_a), since the pair raises the effective impedance at d2. Supply current at tt rose from 0.97 to 1.03 mA (idd bench).

## Servo headroom at fast, hot corners with high resistors

At ff, 1.9 V and 70 C with the resistors and capacitors high, line_rejection_electrode_offset reads 0.14 dB against 20 dB with +10 mV of electrode offset, and gain_electrode_offset reads 19.56 V/V against 19.6 V/V with -10 mV (`make crossings` on the cells of 5bde280, doc/crossings.md). Every other row held at the six crossing corners.

Cause, from the operating point of the +10 mV case: the correction pair runs out of drain headroom. vint sits at 1.84 V on a 1.9 V supply, while Ms1 carries 93.8 uA and Ms2 68.3 uA. e1 sits at 0.470 V and cs1 at 0.469 V, so Ms1 has about 1 mV across it. The drain level that gm_out's diode loads set at fast, hot corners is low, and the high resistors raise the drop across Rs1 and Rs2, so the pair's sources reach its drains. The same case at the sign-off corner ff_hot, with nominal resistors, reads 25.9 dB. The cause of the -10 mV gain miss was not traced.

The fixed-gate replica's resistor Rr sets the pair's source level (vfs, 0.447 V in that case). Fix: Rr went from 135 to 100 um, which lowers vfs by about a quarter. The same case then reads 23.1 dB with +10 mV and 19.88 V/V, and the other three passive crossings read at least 23.0 dB and 19.85 V/V, the lowest at ss 0 C with low resistors and -10 mV, where the tail has least room (`signoff sim build/crossings/crossings.toml ac` at the four passive crossings, written by `scripts/crossings.py --config-only`, cells of a51dea0 with this change). At the five sign-off corners the ac, carrier, stab_servo, startup, noise and psrr rows all hold, the least line rejection being 24.1 dB (ss_cold, -10 mV) and the slowest start-up 0.54 ms. The whole `make crossings` then met every row of the whole amplifier (doc/crossings.md, cells of e22210e), but the servo_ota block bench at fs 70 C no longer reaches -110 uA of steering, since the lower sources leave the tail less room with slow NMOS. Rr at 115 um lost the ff 70 C high-resistor case again (0.05 dB with +10 mV), so 100 um was kept and the block bench's miss is listed.

## Extracted core against the schematic

Once every bench simulated the extracted core, the 300-sample runs were repeated at the five corners (`signoff sim signoff/tiara_bioz.toml cmrr --samples 300` on the cells of a51dea0, `ac` on e22210e, extracted core, every finger with its own mismatch draw).

| figure, worst of 300 | schematic (998c7dc) | extracted |
|---|---|---|
| CMRR at 100 kHz, tt | 78.37 dB | 76.48 dB |
| CMRR, ss_cold | 74.84 dB | 73.75 dB |
| CMRR, ss_hot | 75.90 dB | 74.63 dB |
| CMRR, ff_cold | 79.00 dB | 77.30 dB |
| CMRR, ff_hot | 79.78 dB | 76.87 dB |
| CMRR without mismatch | 106.7 to 108.6 dB | 86.0 to 90.6 dB |
| gain at 100 kHz, lowest (corner) | 19.72 V/V (ss_cold) | 19.64 V/V (ss_cold) |
| gain at 100 kHz, highest (corner) | 20.29 V/V (ff_cold) | 20.33 V/V (ff_cold) |
| gain samples outside 19.7 to 20.3 V/V | 0 of 1500 | 5 of 1500 |

The CMRR aim (no sample under 65 dB) holds on the extracted core with 8.7 dB to spare. The layout's own asymmetry, which the schematic does not have, sets the CMRR without mismatch near 88 dB, and the mismatch samples lie 1 to 3 dB below the schematic's.

The gain aim of 19.7 to 20.3 V/V holds on the schematic but not on the extracted core, where 2 samples at ss_cold, 1 at ss_hot, 1 at ff_cold and 1 at ff_hot fall outside it. The binding limits of 19.6 to 20.4 V/V hold with at least 0.04 V/V to spare. Two things set the width. The medians move from 19.92 V/V at ss_cold to 20.06 V/V at ff_hot. Part of that can follow the servo's high-pass corner (0.98 kHz at ss_cold, 1.5 kHz at ff), since the servo lifts the gain at 100 kHz by about 0.8% at tt, but the split was not measured. The spread about each median is set by the tails' copy match (I3/I1, I4/I2), as the gain budget of the plan expects, and is slightly wider with one draw a finger. Centring alone can't bring a 0.69 V/V total spread into a 0.6 V/V window, and no change was made. Larger tails would narrow it at the cost of loop A's master pole, and a servo corner that tracks the process would narrow the medians.

## Main bench time with the extracted core

The extracted core has one device for each finger, about 450 transistors in place of 45. One extracted main run at ss_cold (60 us at a 2 ns step, both line phases side by side, beside a 300-sample ac run for most of its length) took 25.0 minutes of wall time, the bench's whole time limit, and read 19.91 and 19.92 V/V (`signoff sim signoff/tiara_bioz.toml main --corner ss_cold` on a clean clone of e22210e). Ten such runs would take CI well past 30 minutes, and a loaded machine could time one out.

The bench was revisited in the order that the review asked for.

- Time step. A 12 us slice of the same ss_cold deck took 234 s at a 2 ns step, 189 s at 5 ns and 204 s at 10 ns, three runs side by side, and the three fits agree to six digits in gain (19.8807 V/V) and to 0.001 degree in phase. The counter's edges, not the step limit, set most of the time steps. The bench now runs at 5 ns.
- Length. The gain window starts at 5 us in place of 20 us, since the amplifier's loops settle within 1 us of the operating point and the fit takes out offset and drift. The run is 45 us long, four signal periods after 5 us, and the counter-line window is one counter period (25.6 us).
- Order. The main bench is listed first in the configuration, but signoff starts its runs in the order of the rows, so the function rows' runs still start after the rows above them. The main bench's time limit is 30 minutes.

With these changes the extracted main runs at tt and ff_hot, four side by side, took 16.7 minutes of wall time and read 20.03 and 20.03 V/V at tt and 20.07 and 20.01 V/V at ff_hot (`signoff sim signoff/tiara_bioz.toml main --corner tt,ff_hot` on 32c41f3). The 60 us schematic run at tt had read 20.04 and 20.03 V/V (998c7dc).

## Stretch rows not met

Output offset: the mismatch run at tt reaches 12.96 mV against 5 mV (CI run of c9625b4). On the cells of 5bde280 the 300-sample run (`signoff sim signoff/tiara_bioz.toml offset --corner tt --samples 300`) reaches 19.22 mV at sample 112, with an rms of 6.06 mV. In the CI run of f4882cd, with the new replica circuit and the extracted core, the 30 samples at tt reach 14.91 mV (sample 25). The servo holds the output at vref plus its own input offset, so the offset is the servo OTA's.

The split was measured on the whole amplifier at tt by shifting the threshold of one servo device at a time by 1 mV (delvto, no mismatch) and reading the output (scratch copy of the offset deck). Multiplied by each device's threshold sigma in the kit (3.356 mV·um for nfet_01v8 and 5.856 mV·um for pfet_01v8, over the root of the gate area), the shifts predict 5.97 mV rms against the 6.06 mV measured.

| group | output shift per mV of threshold | share of the rms before |
|---|---|---|
| tails Mt1, Mt2 | 2.15 mV | 2.2 mV |
| pair Mi1, Mi2 | 0.98 mV | 2.6 mV |
| NMOS mirror Mn1 to Mn4 | 5.5 mV | 3.1 mV |
| PMOS mirror Mp5, Mp6 | 4.1 mV | 3.8 mV |

A current error ε in a tail or a mirror moves the input by ε·I·(R + 2/gm)/2, which is ε·I/(N·Gm_i) with I the tail current and N = 8. Since Gm_i is fixed by the high-pass corner, only the tail current and the device areas can be traded.

Attempt 1, not kept. Each tail became a series stack of four 8/16 um devices (0.11 uA at eight times the old area), the degeneration went from 17 to 14 units to hold Gm_i (0.111 against 0.109 uS on the servo_ota bench at tt), and Mi1/Mi2 grew to 600/0.25 um. Three mirror sizings were simulated on top of this, each with the offset bench over 300 samples at tt and with the ac, carrier, stab_servo, startup, noise, psrr and idd benches at the five corners (`signoff sim signoff/tiara_bioz.toml ac carrier stab_servo startup noise psrr idd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`).

| sizing | mirrors | offset, worst of 300 (rms) | what else moved |
|---|---|---|---|
| before | Mn1 32/20, Mn3 4/20, Mp5 4/20 um | 19.22 mV (6.06 mV) | gain 19.80 to 19.97 V/V at 10 kHz and at most 20.11 V/V below 100 kHz |
| A | Mn1 128/10, Mn3 32/20, Mp5 64/20 um | 2.99 mV (1.06 mV) | gain peaks at 21.5 to 21.9 V/V near 4 to 5 kHz and reads 20.7 to 21.2 V/V at 10 kHz, psrr_10k falls to 78.9 dB (87.4 dB before), servo phase margin 79.5 deg |
| B | Mn1 70/7, Mn3 25/20, Mp5 128/10 um, with a PMOS follower (32/0.15 um, 0.44 uA) driving the Mp5/Mp6 gates and ncas lowered to make room for it | 3.41 mV, worst of 30 at each of the five corners | the follower's local loop rings near 100 kHz, and gain_100k (20.65 V/V at ss_cold), startup_electrode_offset (5.99 ms at ff_hot) and line_rejection_carrier (19.6 dB at ff_hot) miss |
| C | Mn1 34/7, Mn3 12/20, Mp5 2.5/20 um | 8.89 mV (2.51 mV) | every row met at the five corners, but the gain is 0.2 to 0.4% higher at 100 kHz and up to 1.4% higher near 25 kHz, and the 300-sample gain run at ff_cold reaches 20.38 V/V against 20.4 (20.29 V/V before, `signoff sim signoff/tiara_bioz.toml ac --corner ff_cold,tt --samples 300`) |

The mirror devices are part of the servo loop and run at 14 to 110 nA, so once their area grows their gate capacitance puts poles near the loop's 1 to 1.6 kHz crossover. Sizing A moved the PMOS mirror pole to about 6 kHz and the dr1/dr2 pole to about 58 kHz (scratch copy of the servo_ota bench with an AC drive on out). The gain at 100 kHz already carries about +0.8% from the servo's phase there (stab_servo loop gain at tt), so any extra lag moves the gain rows too. For a mirror pole that must stay where it is, the mirror's share of the offset falls only with the root of the tail current, and sizing alone did not reach 5 mV without changing the in-band gain. The servo cell is unchanged. A servo with no mirror in its signal path (a fully differential integrator with common-mode feedback), or a larger integrator capacitor with a proportionally larger Gm_i, would be the next attempt.

Distortion was the other stretch miss, -49.6 dBc at ff_hot in the CI run of c9625b4. It shared its cause with the gain's dependence on the operating point and was fixed with it (Gain moved with electrode offset and common mode).

## Output polarity

The gain rows read magnitudes, so a swapped input pair would still pass them. The main bench's measurement (benches/spectrum.py) therefore also prints phase_deg, the phase of the output's 100 kHz fundamental against the source's from the same least-squares fit, folded to a magnitude from 0 to 180 degrees. The output_polarity row reads it from the function rows' own runs, at every corner and both line phases.

| run | phase at 100 kHz |
|---|---|
| ac deck, five corners | -1.3 to -2.0 degrees (ss_hot) |
| ac deck, 30 samples at ss_hot and ff_hot | -1.5 to -2.2 degrees |
| main bench at tt, both line phases | 1.65 degrees |
| the same waveform with the output inverted | 178.35 degrees |

The ac figures come from a copy of the ac deck that also printed the phase of v(out), and the main figure from `signoff sim signoff/tiara_bioz.toml main --corner tt`, both on the cells of 5bde280. The limit is 10 degrees. A single upper pole would have to fall to about 570 kHz to reach it, far below the 1.5 MHz that the bandwidth row holds, so the row trips on a polarity fault or a gross loss of bandwidth and not on the amplifier's normal phase. The main bench was not run at the other four corners for this row.

## Magic split the contacts under the straps

The first draw of the input core had 832 mcon spacing errors in Magic's full rules, in slivers 0.03 um wide at the gate pads and along the source and drain strips.

Cause: a via1 that covers an mcon of a generated device only in part is read by Magic as a stacked contact over part of that mcon, and the rest of the cut is left as a sliver.

Fix: every via1 on a device's own metal is centred on one of the generator's mcon cuts, with first and second metal 0.085 um beyond it on both sides in one direction.

## Contacts at the corners of a guard ring

With contacts on all four sides of a guard ring, the last mcon of one side lies 0.187 um from the first of the next, under the 0.19 um that Magic checks in its euclidean mode.

Fix: the rings get first metal and contacts on their top and bottom sides only, and every strap to a ring lands there.

## Latch-up distance in the mirror

With 40 um fingers, Magic's full rules reported 55 places in the mirror where drain area lay more than 15 um from a tap (LU.2).

Fix: the mirror's fingers are 20 um, in two rows that mirror each other through the centre, with the same total width.

## Implants of abutted cells

The kit's KLayout deck reported 64 nsdm spacing errors (nsdm.1, 0.38 um) between the guard rings of abutted PMOS cells, whose implants end 0.11 um apart.

Fix: the script fills every gap under 0.38 um between implants of one kind, where no implant of the other kind lies.

## Quarters of the input pair in LVS

The first layout joined each quarter of Mi1 only to the quarter of Mc1 in its own well. LVS then saw four series pairs where the schematic has one Mi1 and one Mc1 sharing the node x1.

Fix: x1 and x2 have tracks and buses of their own, which join the four quarters of each side as the schematic does.

## Long dummies in the small row

When the small row was redrawn for the wide replica sinks, 20/4 um dummies at both ends of Mk1 Mkd Mk2 left LVS with two unmatched nets, the dummies' source and drain, because the script's tie-off did not reach their source and drain at that size (`signoff extract signoff/input_core.toml input_core` on a trial of a51dea0). The cause inside the script was not traced.

Fix: the long dummies were dropped. The sinks sit as Mk1 Mkd Mk2, so the two matched sinks still flank their shared reference.

## R2 fault patch after the gm_out change

The CI run of f4882cd reported the R2 fault as an error, because the patch's second hunk no longer matched gm_out once the replica bias lines were added. The fault was not caught, and the patch was not judged at all.

Fix: the patch was rebased on the current netlist (975c0f6), and the CI run of 99a8575 caught it with gain_100k at 15.96 to 16.05 V/V.

## Model against the transistors

The model bench (model/bench.py) simulates four blocks at each corner and fits the model's parameters to them: the input stage (bias, input core, loop A's capacitor) with s3 and s4 held where the whole amplifier holds them, the output stage (gm_out, amplifier B, fb_div and the servo with its integrator held) fed by ideal tails, the servo alone, and one resistor unit. It also runs the whole amplifier's ac deck, which is the comparison. Only that deck has the bench fixture's supply grid, like the ac bench. The block decks take the supply straight from {vdd}, and they isolate each block with ideal sources where its neighbours would be: s3 and s4 are held by voltage sources in the input stage's deck, the output stage's tails are ideal current sources, and the integrator node is held while the output stage is measured. These stand-ins are for fitting only. The figure that a row judges compares the model with the whole amplifier, which has none of them.

The first cut took the midband gain as R2/R1 times the closed-loop shares of loops A and B, and the servo as a plain integrator. It read 19.72 V/V at tt against 20.03 V/V on the transistors, 0.14 dB apart (`signoff sim signoff/tiara_bioz.toml model --corner tt` on a draft of 48e10c7). Three terms were missing.

- The input stage gives 1.3% less current than 2/R1 per input volt, and the output stage 0.9% more output than R2/2 per amp. The sources of Mi and Mo do not follow their gates exactly, and the drain-following replica current shares s1 to s4 with R1 and R2. Both stages have the same structure, so most of it cancels in the whole amplifier. The model now carries the input tracking (the voltage across R1 per input volt, read on the core's s1 and s2 nets), the tail copy ratio, and the output ratio, each fitted from the block runs between 1 and 10 kHz.
- The servo path is not a plain integrator at 100 kHz. Its OTA has a pole near 110 kHz and a right-half-plane zero near 750 kHz, from feedthrough, so at 100 kHz the servo raises the gain by 0.75% instead of taking out 0.01%. This was found by holding the integrator node in the whole amplifier, which brought the output stage's transimpedance from 2528.5 to 2509.8 Ohm, the output stage's own value. The model now multiplies the integrator by a fitted shape with a pole and two signed zeros.
- The poly unit was then checked at the level of R1 and R2 (1.14 V) against 0 V. It read 996.02 Ohm at both, so the kit's res_high_po model has no dependence on the substrate bias, and none of the 1% comes from the resistors.

With these, the model is within 0.0003 to 0.0015 dB of the transistors at 100 kHz at the five corners, and within 0.09% at 10 kHz (doc/model.md, `make model-records`). The agreement is set by the fits. The loop fits miss by up to 1.1% (loop A) and 2.6% (loop B, ss_hot) below 1 MHz, which moves the gain at 100 kHz by under 0.05%. The servo path's fit misses by up to 3.8% below 200 kHz, on a term worth about 1% of the gain at 100 kHz. The composition of blocks costs nothing measurable, because the ideal tails of the output stage take the tails' conductance from the input stage's run. Above 1 MHz the model is only a guide. It leaves out the input capacitance and the poles beyond the fitted range of the loops, so its upper -3 dB corner is 5 to 30% off the transistors' and is not quoted.

## Model's loop B after the wider output pair

With the 8800 um output pair and the 3.3 pF Miller capacitor, the model's fit of loop B (three real poles and one zero) misses the simulated loop gain by 10.3 to 17.4% up to 1 MHz, where it missed by 0.1 to 2.5% before, and the model's upper -3 dB corner reads 11.3 to 14.2 MHz against the transistors' 3.1 to 5.7 MHz (`make model-records` at f18f4f1, doc/model.md). At e5c8a55 the two read 6.12 and 6.05 MHz at tt (`signoff sim signoff/tiara_bioz.toml model --corner tt`). The gain at 100 kHz still agrees within 0.0085 dB, and gain_10k_model reads 19.73 to 19.87 V/V, so both rows hold. A fit with four poles and two zeros, tried once on a scratch copy of model/bench.py at tt, read 8.8% and 8.7 MHz, so the shape is not only the fit's order. The cause was not traced further, and the fit was left as it was. No row judges the model's bandwidth.

Most of the miss came from the measurement. Loop B was opened with a voltage source alone at Mo1's gate, which is exact only while the driving side's impedance is small against the gate's. On the cells of the second range at tt, that reading rose back to a loop gain of 1.04 at 100 MHz and the fit missed by 14.8% up to 1 MHz. Read from a voltage and a current injection together, as loop A has always been, the same loop fits within 0.84% with one zero and 0.57% with two. The bench now uses both injections and two zeros, and the model's upper corner reads 3.4 to 6.8 MHz against the transistors' 3.1 to 5.9 MHz (`make model-records` at 7ca64c3). See "Model in the second range".

## Model in the second range

The model bench builds its block decks from the cells of the second range. The output stage's deck holds fb_div, Mo1 and the servo sense fb, and amplifier B and the divider take gain_hi through the fixture's range_select, like every deck. The bench reads gain_hi from signoff (`--at gain_hi=1`), so the Miller capacitor is a third of its gain-20 value and the servo senses fb exactly as in the whole amplifier. The model carries the divider as its own ratio β of fb to out, read in the output stage's deck between 1 and 10 kHz, and the output ratio is taken at fb, so the two are not fitted together. β reads 0.2477 to 0.2484 over the corners, against 10.0/40.47 = 0.2471 from the string's and the trim's drawn values, since the trim is a 5.73 um unit and the string's segments are 1.41 um with their own heads. The output ratio reads the same at both gains (1.0008 to 1.0218), as it should for a property of gm_out. Loop B is opened after the divider, at the gates on fb, and read from a voltage and a current injection together, because the tap's 7.5 kOhm is not small against those gates above a few MHz. With a voltage source alone the fit of loop B at gain 80 missed by 72% up to 1 MHz at tt.

At gain 80 loop B's DC gain is 129 to 144, not a quarter of gain 20's 1440 to 1565. The string's 40 kOhm to the foot's buffer loads amplifier B's output at gain 80 only, which is the likely cause, though it was not isolated in a run. Its crossover is 1.9 to 3.7 MHz against 2.6 to 4.5 MHz at gain 20. The high-pass corner is that of gain 20 at every corner (963 to 1595 Hz), since the servo senses fb.

| corner | difference at 100 kHz, gain 20 / 80 (dB) | model's gain at 10 kHz, gain 20 / 80 (V/V) | loop B DC gain, 20 / 80 | loop B crossover, 20 / 80 (MHz) |
|---|---|---|---|---|
| tt | 0.0017 / 0.0046 | 19.87 / 79.61 | 1487 / 135 | 3.32 / 2.53 |
| ss_cold | 0.0026 / 0.0056 | 19.84 / 79.60 | 1470 / 144 | 2.60 / 1.90 |
| ss_hot | 0.0011 / 0.0047 | 19.87 / 79.70 | 1440 / 137 | 2.76 / 2.05 |
| ff_cold | 0.0012 / 0.0035 | 19.73 / 78.95 | 1551 / 132 | 4.21 / 3.36 |
| ff_hot | 0.0009 / 0.0035 | 19.77 / 79.07 | 1565 / 129 | 4.49 / 3.69 |

The figures are from `signoff sim signoff/tiara_bioz.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at gain_hi=0,1 -j 2` at e05002a. Note that signoff sim judges every row on every run that --at asks for, so it prints gain_10k_model as missed on the gain-80 runs and gain_10k_model_gain80 on the gain-20 runs. signoff run gives each row only its own gain_hi.

The new rows were tried on broken copies at tt, gain_hi = 1. With β forced to 1 in model/bench.py, the model read 19.875 V/V at 100 kHz against the transistors' 80.124, and model_agreement_gain80 (12.1 dB) and gain_10k_model_gain80 (19.74 V/V) both missed. With the block decks held at gain 20 while the whole amplifier ran at 80, both missed again (12.05 dB and 19.87 V/V). Before the output ratio was taken at fb, the first of these copies passed both rows, because the fit put the divider into the output ratio (4.067). A change inside a block that moves the output ratio, the copy ratio or the input tracking is still absorbed in the same way.

The integrator capacitor slip was rebased on the servo that senses fb, since its context no longer matched and it applied only with fuzz. On a patched copy at ss_hot the model's gain at 10 kHz read 16.18 V/V at gain 20 and 65.09 V/V at gain 80, against 19.87 and 79.70 without it, so gain_10k_model and gain_10k_model_gain80 both catch it.

## Planted faults of the model and the counter

A tenth of the integrator capacitor (tests/faults/integrator_cap_slip.patch, each 29 x 29 um unit drawn 2.9 um long) raises the high-pass corner from 1.25 kHz to 9.7 kHz at tt and 12.3 kHz at ff_hot. The model's gain at 10 kHz then reads 15.05 V/V at tt, 13.13 V/V at ff_hot and 16.76 V/V at ss_cold, against 19.6 V/V, and the transistors agree within 0.04 V/V (`signoff sim signoff/tiara_bioz.toml model` at those corners on a patched copy of 48e10c7). The plan expected no locked row to see this slip. With a tenth of the capacitor, though, the servo path's pole and zero near 100 kHz lift the gain at 100 kHz to 21.07 V/V at tt and 21.33 V/V at ff_hot, so gain_100k would catch it as well. The fault is aimed at the model's row, which signoff reruns alone.

The counter's reset slip (tests/faults/counter_reset_slip.patch, the clear written seven bits wide) leaves q[7] unknown after reset. On a patched copy the reset test printed 2569 unknown bits and the self-checking bench 4217 failures, against 0 and 0 on the counter as it is.

## Main bench time with the KLU solver

CI took 33.1 minutes (CI run of 99a8575), over its 30-minute aim, and the ten extracted main runs set that time. The transient benches now use ngspice's KLU solver in place of its default. A 12 us slice of the main bench at ss_cold took 188.5 s with KLU and 228.1 s without, two side by side, and the two outputs differ by at most 7.7 uV over the slice, about 5e-5 of the swing (`signoff sim` of both decks on 2d58962). The idd, startup, carrier, headroom and overload decks gave the same figures to every printed digit with either solver at tt. Only the transient decks use KLU, since it breaks .noise. A whole 45 us main run at tt with KLU took 467 s and read 20.032 V/V, 1.77 degrees and a largest counter line of 0.0020% (`signoff sim` on b7d3fff, two runs side by side). The time that CI saves is in the README.

A looser tolerance was tried as well and not kept. With reltol = 1e-3 in the main deck, the same run took 254 s and read the same gain and phase to five digits, but the counter's top bit rose at 11.45 us instead of 12.95 us. The counter had lost 15 counts, so the transistor-level logic is not simulated faithfully at that tolerance, and the bench keeps the project's 1e-4.

## Long spectrum of the whole circuit

`make long-spectrum` runs the main deck for 660 us at tt (line phase 90) and takes the last 25 counter periods, 640 us, so that the counter's lines (multiples of 39.0625 kHz) and the signal's harmonics (multiples of 100 kHz) all fall on bins of 1.5625 kHz. The run on the extracted core took 97 minutes (deck of b7d3fff, KLU, alone on the machine for most of its length). It read a gain of 20.032 V/V and 1.77 degrees. With a Hann window the second harmonic is -77.3 dBc, the third -87.3 dBc, and the largest counter line lies at 1601.6 kHz (the 41st) at 5.2e-5% of the fundamental, -126 dBc. No counter line in the band reaches -110 dBc. An earlier run on the core's schematic with the default solver (deck of 0fbd704, 63 minutes) gave the same harmonics within 0.05 dB and a largest counter line of 4.5e-5%, at the same frequency.

The first cut of the spectrum used no window, and read 0.013% at 39.06 kHz. The main bench's least-squares fit of the same run reads 0.0036% there. Both come from the servo's settling from the start of the run (a time constant near 130 us), which is not periodic in the window and leaks into the lowest counter lines. The Hann window takes it out, and the plot script's test now includes such a settling tail. The main bench's counter_line_pct (0.0095% at worst in CI) is therefore an upper bound set by the settling, not by the counter. Below about 80 kHz the spectrum shows the settling's skirt (-100 dBc at 10.9 kHz).

## Input core redrawn with R2

The second drawing of the input core mirrors its routing into every matched node, places Mr1/Mr2 and Mk1/Mk2 side by side with dummies, and holds R2's five units in the resistor array with R1's sixteen (README, "Input core layout"). The figures in this section come from the layout script of 1325ca2 unless a line names another commit.

### Mirrored routing in the input core

The extracted core of a5b1ec1 read a CMRR of 87.7 dB at 100 kHz and 67.7 dB at 1 MHz without mismatch (`signoff sim signoff/tiara_bioz.toml cmrr --corner tt --samples 0` at a5b1ec1), against 107 dB on its schematic. To find the couplings that cost it, the wiring capacitors of the extracted core in that run's deck were edited and the deck was rerun in ngspice at tt. With every capacitor between a side-1 and a side-2 node set to the mean of itself and its mirror, the deck read 114.7 dB. Evening out x1 to d2 against x2 to d1 alone gave 103.9 dB, and d1 to g2 against d2 to g1 alone 88.8 dB. Removing the 253 fF from d1 to d2 changed nothing (87.7 dB). The loss is common-mode current injected into d1 and d2 unequally, through their coupling to the nodes that follow the input common mode (the inputs, s, x and g).

The tracks over the quads caused most of it. Every column had the same track order, so inn ran beside x1 and x2 beside d1 for the whole height of the quads. Now the odd columns take the even columns' order with the sides swapped, which gives every track a mirror track with the same neighbours and the same islands under it. The quads' buses, the small row's tracks, the tail cascodes' buses and the spine are ordered so that the order reversed, with the sides swapped, is the same order, and the two R1 Kelvin lines start at the same height over the quads. The table gives the coupling of each pair, summed over the Cw lines of build/extracted/input_core.spice from `signoff extract signoff/input_core.toml input_core`.

| coupling (fF) | a5b1ec1 | 1325ca2 |
|---|---|---|
| inn to x1, inp to x2 | 52.7, 6.2 | 28.7, 28.7 |
| d1 to x2, d2 to x1 | 63.3, 12.9 | 16.0, 16.0 |
| d1 to g2, d2 to g1 | 55.0, 9.0 | 9.0, 10.1 |
| g1 to s2, g2 to s1 | 38.1, 2.5 | 18.4, 18.4 |
| x1 to s2, x2 to s1 | 27.6, 15.0 | 20.0, 19.9 |
| inp to s2, inn to s1 | 14.8, 20.1 | 14.2, 15.0 |
| inp to d2, inn to d1 | 11.7, 1.6 | 1.5, 1.5 |
| na1 to pg2, na2 to pg1 | 24.4, 1.9 | 0.2, 1.7 |
| s1 to pg2, s2 to pg1 | 3.7, 0.5 | 0.4, 1.2 |
| d1 to na2, d2 to na1 | 2.6, 1.4 | 2.8, 0.2 |
| d1 to d2 | 253 | 268 |

| CMRR without mismatch, tt | 100 kHz | 1 MHz |
|---|---|---|
| extracted core, a5b1ec1 | 87.7 dB | 67.7 dB |
| extracted core, 1325ca2 | 105.6 dB | 81.8 dB |
| schematic core, 1325ca2 | 108.6 dB | 85.6 dB |

The redrawn core is 3.0 dB under its schematic at 100 kHz (`signoff sim signoff/tiara_bioz.toml cmrr --corner tt --samples 0` at 1325ca2, with `--schematic` for the last line). The schematic now reads 108.6 dB rather than 107 dB because R2 and its wire loads left gm_out. The d1 to d2 coupling is still there, because d2's drain bars in the mirror cross the gate fingers, which are all on d1. It costs no CMRR in the run above, and it was left as drawn. The largest pair still unequal is d1 to na2 against d2 to na1 (2.8 against 0.2 fF). It lies in A's pair, where Ma1's gate line runs beside Ma2's drain line, and d2s has the mirror coupling to na1 (1.5 fF), so it evens out once the top cell joins d2s to d2.

With mismatch (30 samples a corner, `signoff sim signoff/tiara_bioz.toml cmrr --corner CORNER` at 1325ca2), the worst sample reads as in the table.

| corner | worst at 100 kHz | worst at 1 MHz |
|---|---|---|
| tt | 78.3 dB | 71.4 dB |
| ss_cold | 74.4 dB | 69.7 dB |
| ss_hot | 75.7 dB | 69.6 dB |
| ff_cold | 79.7 dB | 70.7 dB |
| ff_hot | 77.3 dB | 69.9 dB |

The worst at 1 MHz was 62.3 dB (ss_hot) on the core of a5b1ec1, from the same kind of run.

### CMRR of the redrawn core over 300 samples

The margins were judged on 300 samples at every corner, with the larger electrode on either input, on the merged extracted core and on the core's schematic (`signoff sim signoff/tiara_bioz.toml cmrr --corner CORNER --samples 300`, and the same with `--schematic`, both on the cells of 633c122). Each figure is the worst of 600 runs, 300 samples with each electrode order.

| corner | 100 kHz, extracted | 100 kHz, schematic | 1 MHz, extracted | 1 MHz, schematic |
|---|---|---|---|---|
| tt | 76.25 dB | 78.25 dB | 69.44 dB | 72.87 dB |
| ss_cold | 72.66 dB | 75.25 dB | 68.27 dB | 72.87 dB |
| ss_hot | 73.68 dB | 76.53 dB | 68.18 dB | 73.10 dB |
| ff_cold | 77.72 dB | 78.64 dB | 67.55 dB | 71.20 dB |
| ff_hot | 76.46 dB | 79.51 dB | 67.67 dB | 70.96 dB |

The margin at 1 MHz is 2.5 dB (ff_cold) over 3000 extracted samples, and 7.7 dB at 100 kHz (ss_cold). The extracted core's worst sample at 1 MHz has the larger electrode on inp at every corner, and the schematic's has it on inn, so the wiring's remaining imbalance adds to one order's electrode imbalance.

### Replica diodes and sinks side by side

Mr1 and Mr2 now sit in a row of their own under the quads, one column pitch (12.4 um) apart, with a dummy of the same size outside each, tied to s1 and s2. Mk1 and Mk2 sit next to each other in the small row, with a two-finger dummy of their own finger at each end and Mkd beyond.

The first sink dummies failed LVS with their source and drain strips on a net of their own, because the tie's landing on the guard ring stopped short of the centre strip on a device 9 um wide. The tie now runs along the ring to the centre. The first replica row then placed each dummy by its own track and left 0.9 um of n-well between Mr2 and its dummy (nwell.2a asks for 1.27 um). Each device of the row now sits at the same place in its column.

### R2 in the resistor array

The array is D ABBAC ABBAC C CABBA CABBA D, so R1's two groups and R2 share one centroid. R1's lower heads are joined in second metal only, and R2's heads pass under that bar in first metal to straps of their own. R2's ends meet the tail cascodes' s3 and s4 buses through Kelvin lines on fifth metal, with the labels s3 and s4 on their via4 joints. `make wiring` reads 0.282 Ohm in series with R1 and 6.47 Ohm in series with R2 (0.12% and 0.14% of gain). About half of R2's is in its two second-metal straps (3.2 Ohm).

With R2 gone from gm_out, its four wire loads (Cw_r2a to Cw_r2d) were left on nodes with nothing else on them, and signoff refused core_loop_a ("nothing but Cw_r2a is on the node r2a"). They were removed with R2.

The planted fault tests/faults/r2_four_units.patch first changed only the core's schematic. On a patched copy the ac bench still read 20.03 V/V at tt, because the benches simulate the extracted layout, which still had five units. The patch now draws four units as well, with a shorted dummy in the fifth unit's place, and on a patched copy of d4fc1a3 rebuilt with `make -B layout` the ac bench reads gain_100k 15.97 V/V at tt (`signoff sim signoff/tiara_bioz.toml ac --corner tt --samples 0`). The fault's entry therefore rebuilds the layout and the merged netlist (`build = "make -B build/gds/input_core.gds build/merged/input_core.spice"`) before its row runs, and on a patched copy built that way the ac bench reads 15.97 V/V at tt.

### Wiring check and missing units

The check of a5b1ec1 passed a layout with one R1 unit's via1 removed, since the unit still touched the path at one head. scripts/resistor_wiring.py now solves the current in each unit and counts only those that carry current, and fails when the count or the bodies' resistance differs from the schematic's. On a copy of the d4fc1a3 layout with the rail via1 of one unit removed, it reports 15 of 16 units carrying current and 243.68 Ohm of bodies against 227.43 Ohm, and fails.

### Pins and antennas

Every port is a pin shape on its own metal's pin purpose at the cell's edge, with d2 beside d2s on the left edge. `make antenna` finds no violation of the kit's antenna rules in the core (Magic's antennacheck at 1325ca2), so nothing had to be changed for them. The check itself was tried on a bare 0.42/0.15 um nfet whose gate reaches 100 um of first metal, where Magic reports six violations (tests/test_antenna_check.py).

### Whole amplifier with the redrawn core

| bench at tt, extracted core, no mismatch | figure |
|---|---|
| ac | gain_100k 20.032 V/V, bandwidth 6.25 MHz |
| cmrr | 105.6 dB at 100 kHz, 81.8 dB at 1 MHz |
| thd | -76.8 dBc at 100 kHz |
| headroom at a common mode of 0.45 and 0.55 V | input cascode 371.6 mV, output cascode 364.1 mV |
| noise | 16.72 nV/rtHz at 100 kHz |
| stab_a | loop A phase margin 58.4 deg |

Each figure is from `signoff sim signoff/tiara_bioz.toml BENCH --corner tt --samples 0` at 1325ca2 (`--at common_mode=0.45,0.55` for headroom). `signoff run signoff/input_core.toml` at 1325ca2 ends in SIGNOFF PASS, with loop A's phase margin on the core at 53.3 deg (ss_cold), 58.4 deg (tt) and 66.0 deg (ff_hot).

### Block decks that held R2 in gm_out

The model bench's output-stage deck (model/bench.py) and the loop B block bench (benches/blocks/loop_b.sp) simulate gm_out alone, so with R2 moved into the core they have no resistor between s3 and s4. At 1325ca2 the model reads gain_diff_db 3.64 dB and gain_10k 1.64 V/V at tt, and loop_b fails in ngspice (`signoff sim signoff/tiara_bioz.toml model --corner tt` and `... loop_b --corner tt`). On a copy with R2's five units added between s3 and s4 in both decks, loop_b reads 5.017 kOhm and a phase margin of 77.0 deg, but the model reads 9.98 V/V, half the transistors' 20.03 V/V. The cause was the input stage's deck, which holds s3 and s4 with sources and drove them apart to measure the tails' conductance, so R2's own conductance (2/R2) was taken as the tails'. The deck now drives s3 and s4 together for that measurement, so R2 carries no signal, and the output stage's decks take a copy of R2's five units between s3 and s4. In the noise deck of the output stage that copy is one noiseless resistor, because the input stage's noise deck holds s3 and s4 and so already carries R2's noise. The model then reads gain_diff_db 0.0028 dB and gain_10k 19.875 V/V at tt, and loop_b 5.017 kOhm with 77.0 deg (`signoff sim signoff/tiara_bioz.toml model --corner tt` and `... loop_b --corner tt` after the servo and core merges).

## Output offset with a fully differential servo

On the cells of a5b1ec1 the 300-sample offset run at tt reads 19.30 mV at worst (sample 111), with a mean magnitude of 4.82 mV and a standard deviation of 3.52 mV (`signoff sim signoff/tiara_bioz.toml offset --corner tt --samples 300`). Its first 30 samples give the 14.91 mV of the CI run (sample 25). Attempt 1 is in the entry on the stretch rows above.

Attempt 2, kept. The servo OTA became fully differential, so that no mirror lies in its signal path. The input pair (Mi1/Mi2) and its degeneration string drive two fold nodes, and NMOS cascodes carry the signal current from there onto two integrator nodes, vintp and vintn, which PMOS output sources feed from above. Eight capacitor units sit between the two nodes and two more on each node to vss. Ms1 takes its gate from vintp and Ms2 from vintn, where Ms2 sat on vfix before. Two NMOS pairs compare each integrator node with vfix and set the fold sinks' gate through a mirror, so the integrator's common mode sits at vfix and the correction pair keeps its operating point.

The devices whose current match sets the offset (the tails, the fold sinks and the output sources) now carry no signal on their gates, so their area no longer puts poles into the servo loop. Each is a series stack of long units, and the integrator's ratio of Gm_i to capacitance was held.

| part | before | attempt 2 |
|---|---|---|
| tails | 4/16 um, 0.25 uA | eight 4/16 um units in series (512 um²), 27 nA |
| input pair | 40/0.25 um | 400/0.5 um (200 um²) |
| degeneration | 1.7 MOhm | 9.6 MOhm |
| signal path to the integrator | NMOS and PMOS mirrors dividing by eight | fold sinks of twelve 1/20 um units in series (240 um², 44 nA), cascodes, output sources of eight 2/16 um units (256 um², 17 nA) |
| integrator | 20.95 pF to vfix | 15.6 pF across vintp and vintn |
| Gm_i | 0.109 uS | 0.081 uS |
| OTA gain | 75.7 dB (doc/model.md) | 70.9 dB |

The new Gm_i, capacitance and gain figures are from the servo_ota bench at tt (`signoff sim signoff/tiara_bioz.toml servo_ota --corner tt`), which now holds and drives the two integrator nodes about vfix. The model bench measures the integrator the same way. Over the five corners the same bench reads at least 69.8 dB of OTA gain (ff_hot) and reaches ±110 uA of steering at 0.21 to 0.27 V between the integrator nodes. At 200 mV on out, Gm_i falls to 0.87 to 0.92 of its small-signal value, where the old OTA stayed within 5%, since the tails now carry less current against the same signal.

The first sizing had Mi1/Mi2 at 800/0.25 um and no capacitance on the fold nodes. It read 2.13 mV at worst over 30 samples, but gain_100k rose to 20.109 V/V at tt against 20.032 V/V, and the gain rows were centred on the old value. The source nodes of the long degeneration string give the OTA a zero. In a scratch deck of the servo alone with its integrator held, the OTA's transconductance at 100 kHz was 1.30 times its value at 1 kHz with -44 degrees, against 0.78 times with -46 degrees for the old OTA. Mi1/Mi2 became 400/0.5 um, the same area with less drain and overlap capacitance, and a 9 x 9 um MIM unit on each fold node (XCf1, XCf2) lowers the fold pole. The OTA then reads 1.06 times with -31 degrees, and gain_100k moves by less than 0.1% at every corner.

The common-mode loop crosses at 11 to 14 kHz with 72 to 76 degrees at tt, ss_cold and ff_cold. This comes from a scratch deck of the servo alone, with 1 kOhm across the integrator to hold its differential mode and the loop gain taken from the common-mode impedance with nsink free and with nsink held. Without the 300 kOhm resistors in the pairs' sources it crossed at 18 to 32 kHz with 51 to 61 degrees over the five corners.

One failure was met on the way. The startup deck stopped at its first time point at both ss corners ("Timestep too small; initial timepoint"). The cause was the ncas diode, drawn first as one 0.42/20 um device. At ss its bin has a negative Pclm, which the kit's own parameter check rejects as fatal. signoff's runs do not stop on that check, so the bad model reached the transient. Two 0.42/10 um units in series give nearly the same ncas (0.873 V at tt), and no parameter check fails at the five corners (scratch copies of the startup deck with the check on).

Over 300 samples at tt the offset reads 3.63 mV at worst (sample 292), with a mean magnitude of 1.02 mV and a standard deviation of 0.73 mV (1.25 mV rms). Six samples lie above 3 mV, and the first 30 samples reach 3.31 mV (sample 14). Without mismatch the offset is below 0.0001 mV at the five corners. The same command made these figures on the cells of 3a5a6c0, and a 300-sample run of the same circuit before the last two changes (the ncas diode and the source resistors of the common-mode pairs) read 2.96 mV at worst. The 300 samples took about 10 minutes on two cores.

The split was measured at tt by shifting the threshold of every unit of one device by 1 mV (delvto in a scratch copy of the offset deck, no mismatch). With the kit's threshold sigma over each unit's area, the four groups predict 1.04 mV rms against the 1.25 mV measured. The rest probably comes from the kit's other mismatch terms (the subthreshold slope and the oxide), which the split leaves out.

| group | output shift per mV on every unit | share of the rms |
|---|---|---|
| pair Mi1, Mi2 | 1.00 mV | 0.58 mV |
| tails Mt1, Mt2 | 1.33 mV | 0.49 mV |
| fold sinks Mn1, Mn2 | 1.63 mV | 0.50 mV |
| output sources Mp1, Mp2 | 0.98 mV | 0.51 mV |
| cascodes, common-mode pairs, correction pair | under 0.02 mV | none |

Every row of the whole amplifier that the servo bears on was run on the cells of 3a5a6c0 with `signoff sim signoff/tiara_bioz.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` unless the table says otherwise.

| row | result | worst corner |
|---|---|---|
| servo_phase_margin | 89.5 to 89.6 deg, crossover 0.98 to 1.61 kHz | ff_hot |
| gain_100k | 19.938 to 20.045 V/V | ss_cold |
| gain_100k_mismatch, 30 samples at each corner | 19.825 to 20.259 V/V | ff_cold sample 4 |
| gain at 10 kHz, ac bench | 19.782 to 19.884 V/V, about 0.5% below the old servo at tt, ss_cold and ff_hot | ff_cold |
| gain_electrode_offset | 19.911 to 20.035 V/V | ss_cold, +10 mV |
| line_rejection | 25.86 to 30.12 dB | ss_hot |
| line_rejection_electrode_offset | 25.54 to 29.52 dB | ss_hot, -10 mV |
| line_rejection_carrier | 23.79 to 28.24 dB | ss_cold |
| bandwidth | 4.07 to 6.87 MHz | ss_cold |
| startup, no electrode offset | 0.013 to 0.017 ms | ss_cold |
| startup_electrode_offset | 0.45 to 0.73 ms | ss_cold |
| overload_recovery | 0.51 to 0.65 ms, 0 for the common-mode step | ss_hot, overload 2 |
| overload_recovery_mismatch, 30 samples at ff_hot | 0.54 ms | sample 6, overload 1 |
| supply_current, tt | 1.029 mA | |
| noise_100k | 16.0 to 17.8 nV/rtHz | ss_hot |
| psrr_10k, psrr_1m | 89.9 dB and 62.4 dB at least | ss_cold |
| loop_b_phase_margin | 71.2 to 84.0 deg | ff_hot |
| loop_a_phase_margin | 52.8 to 65.7 deg | ss_cold |
| cmrr_100k | 86.0 to 90.6 dB | ss_hot |
| gain_operating_point | 0.29% | ff_hot |
| model_agreement, gain_10k_model (model bench) | 0.0041 dB at most, 19.772 to 19.888 V/V | ff_cold |

The bandwidth at ss_cold fell from 4.66 to 4.07 MHz, because the larger input pair loads out. Start-up without electrode offset is now far shorter than the 0.21 to 0.31 ms of the datasheet, most likely because the two integrator nodes start together from zero and the common-mode loop keeps them together, so the correction pair starts balanced. The startup row therefore reads 0.017 ms against its 5 ms limit, and signoff voids it as a figure that seems to lack its unit's prefix. The startup bench needs `as_printed = ["settle_ms"]` in the configuration for the row to be judged. The servo cell's estimated area grows from 19913 to 27104 um² (`python3 scripts/area.py --out FILE`).

The model's servo parameters are now taken across the integrator. The OTA's Gm is the differential current into the held nodes per volt of out - vref, and the capacitance and the correction pair's Gm come from driving the two nodes apart about vfix. The model then agrees with the transistors within 0.0015 to 0.0041 dB at 100 kHz over the five corners, and the fit of the servo path misses by up to 5.8% below 200 kHz (ss_cold), against 3.8% before. The planted fault (tests/faults/integrator_cap_slip.patch, rebased on the new cell) cuts all twelve units to a tenth, and the model's gain at 10 kHz reads 14.34 V/V at tt, 15.73 V/V at ss_cold and 12.79 V/V at ff_hot, so gain_10k_model fails as intended (`signoff sim signoff/tiara_bioz.toml model --corner tt,ss_cold,ff_hot` on a patched copy of 3a5a6c0).

Attempt 3 was not made, since attempt 2 meets the 5 mV of the stretch row with every other row held. Attempt 2 is the design. A range change from gain 20 to 80 would now move the output by at most about 3 x 3.6 mV for a moment.

## Start-up bench that could not fail

The startup bench took the last crossing of the 10 mV band around vref and never looked at where the output ended. On a copy of the cells of e5c8a55 with the correction pair's tail Mst switched off (its gate on vss), the bench at ff_hot with +10 mV of electrode offset printed settle_ms = 0.0122, which passes, although the output ended about 199 mV from vref at 6 ms. Without electrode offset the output sits at vref even with a dead servo, so the plain start-up row can't show that the servo started at all.

The bench now judges as the overload bench does. It takes the first point after the last one outside the band, and a run that ends outside the band reads its own length plus 10 ms (16 ms), with the final distance printed as final_mv. The same copy, run again with the new bench (`signoff sim signoff/tiara_bioz.toml startup --corner ff_hot,tt,ss_cold`), fails startup_electrode_offset at all three corners and both signs with 16 ms, the output ending 195 to 199 mV from vref, while the plain startup row still passes at 0.013 to 0.017 ms. On the design the bench reads 0.0145 ms and 0.572 to 0.576 ms at tt, as before.

## Correction pair's tail and the integrator's common mode

The correction pair's tail Mst (128/1 um, a 16 times copy of nbias) was in triode at ss 0 C, with 75 mV across it against a saturation voltage of 98 mV, and carried 134 uA instead of 160 uA. The same operating point (a scratch deck of the whole amplifier at the ac bench's bias, cells of e5c8a55) showed three causes. The tail node ctail sat only the drop across Rr above ground, less the drop across Rs, and that drop moved with the current from pbias, which comes through a 0.8 um wide copy and read 1.81 uA at ss_cold and 2.72 uA at ff_hot instead of 2.5 uA. The common-mode loop held the integrator 34 mV below vfix at ss_cold and on vfix at ff_hot, because its pairs' tails came from nbias while the fold sinks that they balance carry pbias's currents. Mst itself ran at nbias's current density, so it needed about 0.1 V. Over the corners and crossings ctail spread from 0.066 V (ss 0 C, low resistors) to 0.221 V (ff 70 C, high resistors), and the high end took the room that the pair's drains on e1 need.

The fix has four parts.

| part | before | after |
|---|---|---|
| tail | 128/1 um from nbias, 98 mV of saturation voltage at ss 0 C | 512/1 um at a quarter of nbias's density, from a local 5 uA reference and a 16/1 um diode, 60 to 74 mV of saturation voltage |
| replica current of vfix | 2.5 uA from pbias (1.8 to 2.7 uA) | 2.5 uA from the tail's own reference |
| Rr | 100 um | 70 um, for ctail near 0.13 V at tt |
| common-mode pairs' tails | from nbias | from pbias through a 7.9/16 um source and a diode, so that they track the sinks; the width puts vintp on vfix at tt |
| output sources Mp | eight 2/16 um units, 17 nA | eight 4/16 um units, 27 nA, as the tails |

The output sources were raised because the same runs showed the OTA clipping. With the integrator's common mode free, the fold sinks carry the tail's current plus the output source's, so the input pair can steer only the output source's 14 to 17 nA before a fold cascode turns off. At 400 mVpp on out the pair's signal current reached that at ss_cold, where the servo_ota bench, once its held integrator sat where the whole amplifier puts it, read 0.003 of the small-signal Gm_i at ±200 mV. With the sources equal to the tails the pair can steer its whole tail. The offset share of the sources and sinks grows with their current, but over 300 samples at tt the offset reads 3.06 mV at worst, against 3.63 mV before (`signoff sim signoff/tiara_bioz.toml offset --corner tt --samples 300`, sigma 0.77 mV).

The operating point after the fix, from the same scratch deck with ±10 mV of electrode offset, the heavier side of the pair in the last column:

| corner | ctail (V) | Mst Vds / saturation (mV) | Mst (uA) | integrator common mode less vfix (mV) | e1 (V) | least Ms Vds with ±10 mV (V) |
|---|---|---|---|---|---|---|
| tt | 0.126 | 123 / 65 | 147 | -1.7 | 0.524 | 0.269 |
| ss_cold | 0.133 | 130 / 60 | 143 | +3.8 | 0.560 | 0.291 |
| ss_hot | 0.133 | 130 / 74 | 147 | +0.3 | 0.503 | 0.229 |
| ff_cold | 0.119 | 116 / 60 | 147 | -3.0 | 0.532 | 0.297 |
| ff_hot | 0.121 | 118 / 74 | 151 | -3.2 | 0.474 | 0.234 |
| sf 0 C, 1.7 V | 0.120 | 117 / 60 | 144 | -4.6 | 0.516 | 0.271 |
| fs 70 C, 1.7 V | 0.134 | 131 / 74 | 147 | +4.6 | 0.515 | 0.251 |
| ff 70 C, high resistors | 0.149 | 146 / 74 | 153 | -10.7 | 0.473 | 0.178 |
| ss 0 C, low resistors | 0.107 | 104 / 60 | 140 | +5.8 | 0.561 | 0.342 |

Mst now has at least 44 mV above its saturation voltage everywhere, and the heavier Ms keeps at least 0.178 V at ff 70 C with high resistors, where it had 0.101 V before. The servo_ota bench at the five corners (`signoff sim signoff/tiara_bioz.toml servo_ota --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`) reaches ±110 uA of steering at 0.21 to 0.27 V between the integrator nodes, with 330 to 425 uS of Gm_s there, 432 to 562 uS at balance as before, 0.87 to 0.93 of Gm_i at ±200 mV on out, and 59.2 to 68.0 dB of OTA gain, down from about 70 dB because the wider sources have less output resistance. At fs 70 C and sf 0 C, both at 1.7 V, it reaches ±110 uA at 0.252 and 0.234 V (`signoff sim build/crossings/crossings.toml servo_ota --corner sf_cold,fs_hot`, configuration from `scripts/crossings.py --config-only`). The servo draws 15 uA instead of 3.7 uA, and the supply current at tt reads 1.040 mA.

On the output stage of e5c8a55, the rows that the servo bears on held at the five corners (`signoff sim signoff/tiara_bioz.toml ac stab_servo startup idd carrier offset noise` and `overload --samples 0`). The gain at 100 kHz read 19.92 to 20.03 V/V, 19.83 to 20.16 V/V over 30 samples a corner, line rejection at least 25.4 dB with electrode offset, the servo's phase margin 89.6 deg, start-up 0.017 ms and 0.67 ms with electrode offset, overload recovery 0.74 ms, and noise 17.9 nV/rtHz. The THD at 400 mVpp improved by 1 to 5 dB everywhere but ss_cold (-63.6 dBc at tt, -44.0 dBc at ss_cold, -52.6 dBc at ff_hot, `signoff sim signoff/tiara_bioz.toml thd --at swing_mvpp=200,400 --samples 0`).

## Main bench time on the rebuilt design

`bash .ci/run` on a clean clone of 7055b10 took 35.7 minutes, over the 30-minute aim, where the CI run of 7c46983 took 10.6 minutes. Its spec check took 28.5 minutes, and each of the ten main runs 11.9 to 14.5 minutes (file times of the run folders), against 3.2 to 4.1 minutes before. The thd runs, which simulate the same amplifier without the counter at the same step, took 21 to 44 s each, so the wider output pair and the rebuilt servo do not slow the amplifier's transient. To separate the cells from the machine, the main bench at tt was run on the cells of e5c8a55 in a second worktree, on the same machine soon after (`signoff sim signoff/tiara_bioz.toml main --corner tt`, four main runs sharing the machine). One run took 12.2 minutes, so the old cells are as slow here today. A 4 us slice of the tt main deck, with the cells of 7055b10 and with those of e5c8a55 side by side, took 66 and 80 s. The cause of the slower main runs was not found, and ci_time stands in signoff/pending.

## Area test after the servo change

The first CI run of the rebuilt design (a clean clone of 1b38027) failed in `make test`. tests/test_area.py garbles one servo line on a copy and expects the area script to stop, but the line it replaced (Mr1, "w=40 l=16 nf=10") no longer exists, so the copy was not garbled and the script passed. The test now garbles Mst's line and first asserts that the line is there, so a later change to the servo fails the test loudly instead of leaving it without a garbled line.

## Output range at 400 mVpp

The datasheet stated a linear output of 0.3 to 0.7 V, but only 200 mVpp was measured. At a5b1ec1 the thd bench at 400 mVpp read -44.6 dBc at ss_cold and -65.3 dBc at tt (`signoff sim signoff/tiara_bioz.toml thd --corner ss_cold --samples 0 --at swing_mvpp=400`). Scratch copies of the deck that this run wrote, with the model sections of the other corners swapped in and the inner nets saved, reproduced both figures and read -52.4 dBc at ff_hot, -64.6 dBc at ss_hot and -64.8 dBc at ff_cold. The range is limited at both ends, at different corners.

Top end, ss_cold. Mo1's source s3 sits 0.77 V above the output, so at out = 0.7 V the output tail Mt3 and its cascode Mtc3 are left 0.23 V, of which Mtc3 gets 59 mV and Mt3 170 mV. The same scratch deck with the supply at 1.8 V instead of 1.7 V gave Mtc3 123 mV and -65.7 dBc, and at 1.75 V 85 mV and -53.9 dBc. The suspect is confirmed. The tails need about 0.30 V in all at that corner, and -60 dBc at 400 mVpp needs a source-gate voltage of Mo of at most about 0.70 V at ss 0 C. Moving the split inside the core does not help. Mtc3 and Mtc4 at L = 0.7 um instead of 0.5 um (scratch deck on the core's schematic) gave Mtc3 110 mV but left Mt3 163 mV, and read -52.6 dBc with the gain 1.3% low, because Mt3 then leaves saturation and no longer copies Mt1.

Bottom end, ff_hot. The harmonics are in the current through R2 (second harmonic -47 dB on s3 - s4, while the voltage across R1 is clean to -81 dB). At out = 0.3 V the replica sink Mk3's drain g3 falls to 74 mV, because the replica Mr3 (48/0.22) has a source-gate voltage of 0.68 V there, so Mk3 leaves saturation and the replica current follows the signal (second harmonic 0.38 uA). Below that, Mo1 and its cascode Mc3 must fit between s3 and e1, about 0.25 V in all.

### Attempt 1, not kept (a78aafd)

Mo and Mc were widened to 6400/0.15 (0.69 V at ss 0 C), Mc's well was moved to its own source, the replica was made 24/0.15, the replica sinks and their reference 400/2, and the diode loads Mn3/Mn4 5120/0.5 to lower e1 by 75 mV. THD at 400 mVpp read -73.5 (tt), -63.8 (ss_cold), -65.1 (ss_hot), -71.5 (ff_cold) and -67.0 dBc (ff_hot), and every row that was checked at tt, ss_cold and ff_hot held (`signoff sim ... --samples 0` at a78aafd). The design was not kept, because the lower e1 undid the servo headroom fix above. At ff 70 C with high resistors and +10 mV of electrode offset, line rejection read 0.17 dB against 20 dB (`signoff sim build/xcheck/crossings.toml ac --corner ff_hot_rc_high`, configuration from `scripts/crossings.py --config-only`, cells of a78aafd). In scratch decks of the same case, e1 40 mV lower than before gave 10.2 dB, so e1 must stay where the original diode loads put it.

### Attempt 2 (598e35d)

With e1 fixed, the two ends pull Mo's source-gate voltage in opposite directions. The top needs at most 0.70 V at ss 0 C, and the bottom at least about 0.42 V at ff 70 C (0.25 V of Mo and Mc above e1 = 0.47 V, less the 0.3 V trough). That is a window of 0.28 V, but the source-gate voltage of a pfet_01v8 at L = 0.15 um moves 0.32 to 0.35 V between those corners at any width (0.775 and 0.454 V at 1600 um, 0.689 and 0.344 V at 6400 um, 140 uA). A longer L narrows the spread but raises the voltage at ss 0 C far above 0.70 V. Therefore no pfet_01v8 Mo reaches -60 dBc at 400 mVpp at both ends, and the sizes were chosen to balance them. Mo and Mc are 4800/0.15 (0.70 V at ss 0 C), Mc's well is on its own source, the replica is 32/0.15, the replica sinks and their reference are 400/2, and the diode loads are as before. In scratch decks, Mo at 4000 um read -56.9 dBc at ff_hot and -54.0 dBc at ss_cold, and at 6400 um with the replica set for the fixed e1 -46.7 and -53.4 dBc.

The measured range of this design is in doc/output_range.md (`make output-range` at 598e35d), and its figures are below.

| corner | THD at 200 mVpp (dBc) | THD at 400 mVpp (dBc) | -60 dBc reached at (mVpp) |
|---|---|---|---|
| tt | -76.6 | -69.3 | 765 |
| ss_cold | -74.1 | -57.2 | 371 |
| ss_hot | -82.5 | -74.7 | 610 |
| ff_cold | -66.7 | -58.7 | 364 |
| ff_hot | -67.3 | -58.2 | 361 |

The best figure at 400 mVpp is therefore -57.2 dBc at ss_cold, against -44.6 dBc at a5b1ec1, and the measured linear range is 0.32 to 0.68 V. The ff_hot case with high resistors and +10 mV of electrode offset reads 23.4 dB of line rejection again (`signoff sim build/xcheck/crossings.toml ac --corner ff_hot_rc_high` at 598e35d). The nominal rows checked at 598e35d held (`signoff sim ... --samples 0`): gain at 100 kHz 19.93 (ss_cold), 20.08 (tt), 20.19 V/V (ff_cold and ff_hot), bandwidth at least 4.98 MHz, line rejection at least 24.2 dB, CMRR at 100 kHz at least 86.9 dB, PSRR at least 94.2 dB at 10 kHz and 62.4 dB at 1 MHz, noise at most 17.4 nV/rtHz, loop A and B phase margins at least 52.8 and 62.4 degrees, servo 89.3 degrees, 1.029 mA at tt, gain spread at most 0.29%, and every headroom figure at least 151.8 mV at both common-mode ends (the output tail cascodes 180.1 mV at ss_cold, against 118 mV before).

The wider output pair raises the gain at the fast corners by about 0.65% (ff_cold 20.056 to 20.186 V/V), through the output stage's source-following term. gain_100k_mismatch then misses at ff_cold, with 20.411 V/V at sample 4 against at most 20.4 V/V (`signoff sim signoff/tiara_bioz.toml ac --corner ff_cold --samples 30` at 598e35d, 30 values from 20.055 to 20.411). cmrr_100k_mismatch holds at ss_cold with 75.6 dB at worst (`signoff sim signoff/tiara_bioz.toml cmrr --corner ss_cold --samples 30` at 598e35d). It was therefore not merged, and the output stage stays as at a5b1ec1 until the gain at the fast corners can be brought back by about 0.1 V/V. No third attempt was made, and the main bench was not run on it.

### Range of the merged design

The merged design has the output stage of a5b1ec1, the redrawn core and the fully differential servo. Its range is in doc/output_range.md (`make output-range` at 633c122). THD reaches -60 dBc at 226 mVpp and -40 dBc at 464 mVpp at ss_cold, the worst corner, so the output is linear to -60 dBc from 0.39 to 0.61 V. At 400 mVpp THD reads -58.5 (tt), -44.9 (ss_cold), -58.2 (ss_hot), -59.2 (ff_cold) and -51.7 dBc (ff_hot), and thd_400mvpp stays in signoff/pending with -44.9 dBc as its figure.

### Attempt 3 (bb6797b)

Attempt 2's cell, put on the merged design in scratch copies of the thd and ac decks that signoff wrote at e5c8a55, read -64.2 (tt), -60.5 (ss_cold), -61.6 (ss_hot), -59.0 (ff_cold) and -58.6 dBc (ff_hot) at 400 mVpp, and a gain of 19.94 to 20.18 V/V at 100 kHz. The same decks with the servo's integrator nodes held by 1 mF read -64.1, -56.7, -72.5, -56.4 and -56.4 dBc. So the servo adds a second harmonic of about -60 dBc of its own (-59.7 dBc at tt and ss_hot, -60.7 dBc at ff_cold), at 0 to 45 degrees, while the output stage's second harmonic lies near 180 degrees and partly cancels it. At ss_hot the output stage is nearly clean, and the servo's term alone sets THD there.

The gain at the fast corners follows the output stage's source-following term. In the ac deck at 100 kHz, out swings 1.0105 times s3 - s4 at ss_cold and 1.0337 times at ff_cold with the cell of e5c8a55, and 1.0137 and 1.0430 times with attempt 2. The cascode's source x3 follows s3 only 0.82 to 0.85 times at ff, because of Mc's DIBL at L = 0.15 um, so Mo's source-drain voltage moves with the signal, and Mo's gds/gm turns that into a change of its Vsg. Attempt 2's replica at L = 0.15 um also left Mo 0.11 V at ff 0 C, where the old 48/0.22 um replica left it 0.20 V, and Mo's gds/gm is highest there.

Fix. Mo became 8000/0.16 um. At L = 0.16 um its Vsg moves 0.32 V between ss 0 C and ff 70 C, where L = 0.15 um moves 0.34 V. It reads 0.695 V at ss_cold and 0.376 V at ff_hot, against 0.707 and 0.367 V with attempt 2, and the longer channel cuts the source-following term more at ff than at ss. On attempt 2's cell alone, this change moved the gain by -0.21 V/V at ff_cold and -0.05 V/V at ss_cold. Mj3/Mj4 at L = 1 um raise the gain by about 0.05 V/V at every corner, which recentres it. Mc3/Mc4 became 6400/0.15 um, for a lower Vsg and more room at the trough. The replica width sets how much second harmonic the output stage gives, and so trades ss_hot against ff_cold. At 36, 40, 44 and 48 um the two corners read -60.0 and -62.4, -60.4 and -61.7, -60.7 and -61.2, and -61.2 and -60.0 dBc, and 44 um was kept (scratch decks as above). Mc at L = 0.155 or 0.16 um with Mo at 4800/0.15 um also centred the gain, but left ss_hot or ff_hot at -59.4 to -59.7 dBc. The diode loads are unchanged, so e1 stays within 1 mV of its level at e5c8a55: 0.523 (tt), 0.562 (ss_cold), 0.502 (ss_hot), 0.531 (ff_cold) and 0.472 V (ff_hot), from the operating point of the ac deck.

| corner | THD at 200 mVpp (dBc) | THD at 400 mVpp (dBc) | 400 mVpp, integrator held (dBc) | gain at 100 kHz (V/V) | 300 samples (V/V) |
|---|---|---|---|---|---|
| tt | -70.1 | -63.0 | -66.8 | 20.038 | |
| ss_cold | -68.1 | -64.3 | -58.9 | 19.946 | 19.690 to 20.112 |
| ss_hot | -68.5 | -60.7 | -75.3 | 19.978 | |
| ff_cold | -65.7 | -61.2 | -58.7 | 20.010 | 19.802 to 20.222 |
| ff_hot | -68.0 | -61.8 | -59.2 | 20.023 | 19.848 to 20.213 |

The figures come from these runs on the cells of bb6797b, and the column with the integrator held from a scratch copy of the thd deck:

- `signoff sim signoff/tiara_bioz.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at swing_mvpp=200,400 -j 3`
- `signoff sim signoff/tiara_bioz.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`
- `signoff sim signoff/tiara_bioz.toml ac --corner CORNER --samples 300 -j 3` at ss_cold, ff_cold and ff_hot

The lowest of the 300 samples at ss_cold is sample 193, as at 633c122. The other rows held at the five corners with `signoff sim signoff/tiara_bioz.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3` for the ac, cmrr, psrr, noise, stab_a, stab_b, stab_servo, headroom and gain_spread benches, idd at tt, and cmrr and ac with `--samples 30`.

| row | worst figure | corner |
|---|---|---|
| gain_100k_mismatch, 30 samples | 19.86 to 20.167 V/V | tt, sample 29 |
| gain_electrode_offset | 19.931 V/V | ss_cold |
| bandwidth | 4.72 MHz | ss_cold |
| line_rejection, with electrode offset | 25.80 and 25.47 dB | ss_hot |
| cmrr_100k, cmrr_1m | 103.6 and 77.7 dB | ff_hot, ss_hot |
| cmrr_100k_mismatch, cmrr_1m_mismatch, 30 samples | 76.2 and 68.0 dB | ss_cold, ff_cold |
| psrr_10k, psrr_1m | 91.9 and 63.4 dB | ss_hot, ss_cold |
| noise_100k | 17.76 nV/rtHz | ss_hot |
| loop_a_phase_margin | 53.2 deg | ss_cold |
| loop_b_phase_margin | 54.3 deg | ff_hot |
| servo_phase_margin | 89.5 deg | ff_hot |
| headroom, least of the six rows | 150.6 mV, input tail cascodes | ss_cold |
| output_cascode_headroom, output_tail_cascode_headroom | 179.1 and 190.0 mV | ff_hot, ss_cold |
| gain_operating_point | 0.29% | ff_hot |
| supply_current | 1.029 mA | tt |

Loop B's phase margin at ff_hot fell from 71.2 deg (stab_b at e5c8a55) to 54.3 deg, most likely through the wider pair's capacitance on s3, s4, x3 and x4. The margin at ss_hot was 0.7 dB and rested on the cancellation above, so the cell was tuned again on the rebuilt servo below.

### Attempt 3 on the rebuilt servo (14fba1a)

The rebuilt servo (see "Correction pair's tail and the integrator's common mode") no longer clips its fold cascodes, so its own second harmonic fell from about -60 dBc to -86.5 dBc at tt. The output stage's second harmonic then stands alone. With bb6797b's cell and the rebuilt servo, THD at 400 mVpp read -70.6 (tt), -59.9 (ss_cold), -67.6 (ss_hot), -61.8 (ff_cold) and -62.2 dBc (ff_hot), with H2 at -64.9 dBc at ss_cold where it had been -83.2 dBc on the old servo. The replica width and Mo's width were swept again at the four outer corners (`signoff sim signoff/tiara_bioz.toml thd --at swing_mvpp=400 --samples 0` on cell variants, cells of 7ba89d0 otherwise).

| Mo (um) | Mr (um) | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 8000 | 30 | -60.6 | | -66.6 | -62.5 |
| 8000 | 36 | -60.3 | -66.3 | -64.6 | |
| 8000 | 52 | -59.5 | -69.0 | -59.2 | |
| 8800 | 33 | -61.8 | -65.4 | -65.3 | -61.6 |
| 9600 | 30 | -63.0 | | -66.1 | -59.9 |
| 9600 | 36 | -62.8 | | -63.9 | -60.7 |

A wider Mo lowers its Vsg at ss 0 C, which gives the tails room at the top, and costs room above e1 at the trough at ff 70 C. Mo at 8800/0.16 um with 33 um replicas balances the two ends, and was kept.

The wider pair cost loop B's margin. At ff_hot the crossover rose from 5.70 to 6.26 MHz and the phase there fell from -108.0 to -125.7 deg (stab_b, cells of e5c8a55 and of ff6a053). Narrowing Mc to 3200 um won back only 4.5 deg and lost 8 to 16 dB of THD at ff. Amplifier B's Miller capacitor went from 34 x 34 to 40 x 40 um (2.4 to 3.3 pF) instead. The crossover is now 2.6 to 4.4 MHz, the margin at least 67.1 deg (ff_hot), and the bandwidth at least 3.09 MHz (ss_cold), against the specification's 1.5 MHz. The gain at 100 kHz moved by less than 0.01 V/V. Note that a gain of 80 divides loop B's gain by four, so its bandwidth there starts from this lower crossover.

The figures of the kept design (14fba1a) come from `signoff sim signoff/tiara_bioz.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at swing_mvpp=200,400`, from `signoff sim signoff/tiara_bioz.toml ac cmrr psrr noise idd stab_a stab_b stab_servo startup offset headroom gain_spread carrier overload --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` with each row's own samples (30 a corner, so overload_recovery_mismatch ran at all five corners here), and from `signoff sim signoff/tiara_bioz.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 300 --at larger_on_inp=0`.

| corner | THD at 200 mVpp (dBc) | THD at 400 mVpp (dBc) | gain at 100 kHz (V/V) | 300 samples (V/V) | bandwidth (MHz) | loop B margin (deg) |
|---|---|---|---|---|---|---|
| tt | -79.8 | -70.0 | 20.005 | 19.780 to 20.168 | 4.32 | 77.8 |
| ss_cold | -78.9 | -61.8 | 19.920 | 19.666 to 20.092 | 3.09 | 82.8 |
| ss_hot | -74.1 | -65.5 | 19.947 | 19.730 to 20.096 | 3.28 | 81.3 |
| ff_cold | -75.4 | -65.2 | 19.973 | 19.764 to 20.184 | 5.70 | 71.9 |
| ff_hot | -74.4 | -61.5 | 19.990 | 19.812 to 20.180 | 5.29 | 67.1 |

thd_400mvpp is therefore met at every corner, with 1.5 dB to spare at ff_hot. The gain's 1500 samples lie within 19.666 to 20.184 V/V. The lowest is ss_cold sample 193 again, and it is the only one below the 19.7 V/V design aim. Every other row held, and the worst figures were gain_100k_mismatch 19.827 to 20.133 V/V, cmrr_100k_mismatch 76.2 dB (ss_cold), cmrr_1m_mismatch 68.0 dB (ff_cold), psrr 91.2 and 64.1 dB, noise 17.8 nV/rtHz, loop A 53.2 deg, servo 89.6 deg, startup_electrode_offset 0.67 ms, output_offset 3.12 mV over 30 samples a corner, overload recovery 0.77 ms over 30 samples a corner, line rejection 25.3 dB with electrode offset and 23.8 dB with a carrier, the least headroom 150.5 mV, and 1.040 mA at tt.

## THD cost of the fully differential servo

The servo's path still reaches 100 kHz (it lifts the gain there by about 0.75%, and the gain rows are centred with that lift), so the OTA's own distortion at the output's swing reaches the output. The fully differential OTA runs 27 nA a side through 9.6 MOhm, and its signal current is a third of its tail at 100 mV on out. Its transconductance at 200 mV on out is 0.87 to 0.92 of its small-signal value, where the OTA of a5b1ec1 kept 0.96. At tt, THD at 100 kHz reads -69.8 dBc at 200 mVpp and -58.5 dBc at 400 mVpp with this servo, and -76.8 and -65.3 dBc on a copy of 633c122 with the servo of a5b1ec1 put back (`signoff sim signoff/tiara_bioz.toml thd --corner tt --at swing_mvpp=200,400` on both). At ss_cold the tails' headroom still dominates (-62.5 dBc at 200 mVpp against -63.5 dBc before), so the stretch row thd_100k holds with 2.5 dB to spare.

The servo was kept, because it meets the offset's stretch limit (3.63 mV worst of 300 samples at tt, against 19.30 mV) and the gain range change moves the output by a multiple of that offset. The distortion and the offset trade against each other through the product of the OTA's tail current and its degeneration, since the offset that the tails, sinks and sources give is their relative current mismatch times that product, and the linearity at a given swing rises with it. Either the OTA's devices get more area for the same product, or the servo's path at 100 kHz gets smaller, which moves the gain at 100 kHz by up to 0.75% and asks for the gain to be centred again.

Most of that cost turned out to be clipping rather than the OTA's curvature. The fold sinks carry the tail's current plus the output source's, so the input pair could steer only the output sources' 17 nA before a fold cascode turned off, and at 400 mVpp its signal current reached that. With the output sources raised to the tails' 27 nA (see "Correction pair's tail and the integrator's common mode"), THD at tt reads -73.9 dBc at 200 mVpp and -63.6 dBc at 400 mVpp on the old output stage, and -79.8 and -70.0 dBc on the output stage of attempt 3, while the offset's worst of 300 samples fell to 3.06 mV.


## Second gain range

The gain of 80 is set in loop B's feedback, so the core and R2/R1 are untouched. fb_div holds a string of four equal units from out to a foot node and joins fb either to out (gain 20) or to the tap one unit above the foot (gain 80). At gain 20 the foot is open and the foot buffer is powered down, so the string only hangs on out. At gain 80 the buffer holds the foot at vref, and its feedback senses the foot after the foot switch, so neither the switch nor the buffer's output resistance sits in the ratio. Amplifier B's Miller capacitor is three equal 1.1 pF units, and gain_hi shorts two of them (both plates on out), which holds loop B's crossover near that of gain 20. The servo senses fb, so at gain 80 its loop gain and corner stay those of gain 20, and the output sits at vref + 4 Vos_s - 3 Vb.

The first cut of fb_div failed in four ways, each found at tt or at the corners with the ac, stab_b and offset benches at gain_hi = 1 (`signoff sim signoff/tiara_bioz.toml BENCH --at gain_hi=1`), and each fixed before 7af98dc but the last, which the range bench found and which was fixed at the commit after 1cca494.

| failure | cause | fix |
|---|---|---|
| loop B 49.9 deg at ff_hot | units of 17.6 kOhm (3 by 3 segments of 1.41 x 75 um) put 13 kOhm behind fb, which carries 1.05 pF of Mo1's gate at ff_hot (measured as the admittance into fbg in the stab_b deck), so fb's pole sat near 9 MHz | units of 10.0 kOhm (4 by 4 segments of 1.41 x 42 um, 948 um²), 7.5 kOhm at the tap, 61.5 deg at ff_hot |
| the buffer's tail in triode | a 40/2 um PMOS pair needs 1.07 V of source-gate voltage at 5 uA (pfet_01v8's threshold rises with length), which left the 10 uA tail 0.22 V | the pair at L = 0.25 um, 0.59 V at tt |
| 1.3 mV of buffer offset sigma, 20.9 mV at the output over 30 samples at tt | a 320/0.15 um pair has 48 um² a side, 0.85 mV of threshold sigma each in this kit (5.86 mV um over the root of the area) | 1760/0.25 um, 440 um² a side |
| 2.3 mV of systematic buffer offset | the output device Mn at L = 0.5 um and the mirror at L = 3 um put b1 67 mV above bm | Mn's width set so that b1 sits within 6 mV of bm over the corners, -0.26 to +0.08 mV of offset |
| foot buffer 51 deg, and a 7 to 9 MHz peak in the gain at gain 80 | 1 pF of Miller capacitance against the pair's 1 pF of drain on b1 | 1.9 pF and 3 kOhm, 66 to 75 deg alone over the corners (a scratch deck of fb_div with an ideal out and a probe in the buffer's sense line) |
| a 480 mV dip on out for 0.3 us at each change to gain 80, and no DC operating point for ff_cold samples 2 and 15 at gain 20 (range bench) | the buffer was powered down at gain 20, so bo and b1 floated | the buffer runs in both ranges, and at gain 20 its sense switches to its own output, so bo follows vref and waits there. It draws 55 uA in both ranges. Its loop alone reads 65 to 75 deg in either range |

fb carries the servo's gate (0.11 to 0.16 pF from the stab_servo deck at tt), the switches and 60 fF of estimated wire, about 0.24 pF in all, and Mo1's gate, 1.05 pF at ff_hot. The 0.5 pF budget of fb is met by what the divider and the servo add, while Mo1's gate comes with the 8800 um output pair that sets the output range. Loop B's margin is measured with all of it.

### Gain-80 budget

The gain of 80 against four times the gain of 20, from the ac bench's deck at each corner with the nodes read at 100 kHz (cells of 7af98dc):

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| core, (s3 - s4) over the input, loop B's finite gain | -0.57% | -0.56% | -0.57% |
| fb over (s3 - s4), Mo's transconductance and the servo | -0.11% | -0.09% | -0.15% |
| the foot's movement, 0.136, 0.116 and 0.193% of out | -0.35% | -0.28% | -0.54% |
| divider ratio with its heads and parasitics, without trim | +0.0% | +0.0% | +0.0% |
| sum before the trim | -1.05% | -0.93% | -1.26% |
| trim, 474 Ohm above the string | +1.19% | +1.19% | +1.19% |
| gain at 100 kHz (V/V) | 80.12 | 79.87 | 79.89 |

Loop B's term is larger than the 0.37 to 0.44% of the plan, because the gain-80 loop also lost the servo's share and the foot's movement is a term of its own. Every term is low, so the trim centres the systematic sum: the five corners read 79.875 to 80.124 V/V, centred on 80.0. The divider's own mismatch is 0.062% sigma (the kit's body and head mismatch of the 16 segments a unit), and the spread of gain 20 carries over in proportion.

## Main bench at one signal period

The second range adds rows at gain 80 to every bench, and CI was already over its 30-minute aim with ten main runs of 12 to 14.5 minutes each. The main bench now runs 15 us, 5 us to settle from the operating point and one 100 kHz period for the fit, where it ran 45 us and fitted four periods. Its fit takes only the signal's harmonics with an offset and a drift, since one period can't part the counter's lines (multiples of 39 kHz) from the signal. The counter's lines are now read only from the long run (`make long-spectrum`, spectrum.py's long mode). A 0.1% line 17 kHz from the signal moves the one-period gain by 0.12% (tests/test_spectrum.py), and the circuit's lines are below 1e-4% in the long spectrum. At tt the one-period gain reads 20.013 and 20.006 V/V at the two line phases (`signoff sim signoff/tiara_bioz.toml main --corner tt` at 32677bf), against 20.032 and 20.031 V/V over four periods of the 45 us run in the CI run of 7055b10. At gain 80, a 45 us run at tt read 80.107 V/V over four periods and 80.108 V/V over its last period.

The same runs at 7af98dc stopped at the first clock edge at tt with the line at its trough (timestep too small at 51 ns, trouble with the reset source). Gear integration got past it and read the same gain and phase to five digits on the deck at the other line phase (20.0127 V/V and 1.98288 deg against 1.98283 deg), and all ten main runs at gain 20 then completed at the five corners (19.92 to 20.01 V/V, `signoff sim signoff/tiara_bioz.toml main --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at 32677bf), in 6.2 to 11.8 minutes each with the machine shared by ten other runs. Gear took 36% more time points than the trapezoidal rule, though. The stop came from the foot buffer's floating nodes, powered down at gain 20 in that cut, and once the buffer ran in both ranges the trapezoidal rule passed the first 1.5 us of all ten main decks (scratch copies of the decks that signoff wrote, at the commit after e8c2c4b). The main decks are back on the trapezoidal rule.

Two other changes take CPU out of CI. The CMRR rows at 1 MHz had their own runs with the larger electrode on inn (larger_on_inp = 0), which duplicated the runs of the specification's rows at the bench's default. They now read the same runs, and the 50 Hz rejection with electrode offset reads the gain rows' runs, which saves 160 runs. .ci/run now starts the project tests and the sign-off of both configurations side by side, since the checks only read the build and signoff plants its faults in copies.
