# TIARA-BIOZ

TIARA-BIOZ is the voltage-sense instrumentation amplifier of a wearable bioimpedance (EIT) chip in SKY130. It reads two skin electrodes from 10 kHz to 1 MHz with a gain of 20, or 80 with gain_hi high, and drives a 2 pF sampling capacitor with a single-ended output about a 0.5 V reference. It uses indirect current feedback, so its common-mode rejection comes from matched transconductors rather than from matched resistor dividers, and a Gm-C servo rejects electrode offset and 50 Hz line pickup.

The [datasheet](doc/datasheet.md) is the user's guide to the amplifier: its ports, operating conditions, electrical characteristics over the corners, area and curves. This page describes the design and the project.

## Block diagram

```
 inp ──► input core: Mi1/Mi2, R1 = 250 Ohm ──d1,d2──► amplifier A ──► tails I1..I4
 inn ──►      ▲                                                      │      │
              └──────────────── I1, I2 ◄─────────────────────────────┘      │ I3, I4, R2 = 5 kOhm
                                                                             ▼
 vref ─────────────────────────► gm_out (Mo1/Mo2) ──e1,e2──► amp_b ──► out
                                        ▲ fb                  ▲    ▲           │
                                        ├──► servo ───────────┘    │           │
                                        └────────── fb_div ◄───────┼───────────┘
 gain_hi ──────────────────────────────────────────┴───────────────┘
 ibias ──► bias ──► nbias (every block)
```
Amplifier A balances the currents of the input pair, so the input difference appears across R1 and the tails I1/I2 differ by 2·Vin/R1. The matched tails I3/I4 carry the same difference into the output transconductor, and amplifier B drives the output until Mo1 and Mo2 balance. The gain is therefore R2/R1 = 20, set by a ratio of identical resistor units. The servo integrates fb against the reference and steers a correction current into e1/e2, which sets a high-pass corner near 1 kHz.

fb_div sets the range. With gain_hi low it joins fb to out. With gain_hi high it joins fb to the tap of a string of four equal units (each 16 res_high_po segments, 948 um²) from out to a foot node, and a two-stage buffer holds the foot at vref, sensing it after the foot switch so that neither the switch nor the buffer's output resistance is in the ratio. The gain is then R2/R1 times four, 80. gain_hi also shorts two of the three units of amplifier B's Miller capacitor, which keeps loop B's crossover near that of gain 20. The servo senses fb, so its loop gain and corner are the same in both ranges, and the output offset is 4 Vos_s - 3 Vb at gain 80 (Vos_s the servo's offset, Vb the buffer's), the same offset referred to the input. A 474 Ohm trim above the string centres the gain of 80, because loop B's finite gain and the foot's movement take 0.9 to 1.3% off four times the gain of 20 (design notes, "Gain-80 budget").

Each of Mi1, Mi2, Mo1 and Mo2 has a drain cascode whose gate follows its source through a replica diode, so its drain voltage stays fixed under signal and common mode. A small PMOS pair on the drain nodes (d1/d2, and e1/e2 on the output side) steers replica current between the two sides and cancels what the remaining drain swing does through the cascode. Its tail sets its strength, so the gain does not move with electrode offset, common mode or signal level.

The input core (Mi1/Mi2 with their cascodes and replicas, the NMOS mirror, R1 and R2, amplifier A and the four tails) is one drawn, common-centroid cell. R2 runs between s3 and s4 inside it, so the wires to the Mo sources in gm_out carry only Mo's constant current. Every bench simulates the core from its extracted layout, with the parallel fingers of each device merged into one device (scripts/merge_fingers.py). The other blocks are schematics with estimated wire loads.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes, common mode 0.5 V |
| vref | input | 0.5 V output reference |
| ibias | input | 10 uA bias current, sunk by the amplifier |
| gain_hi | input | range select, 1.8 V CMOS: low for a gain of 20, high for 80 |
| out | output | single-ended output about 0.5 V, THD at most -60 dBc from 0.29 to 0.71 V (datasheet), 2 pF load |
| vdd, vss | supply | 1.7 V to 1.9 V |

## Results

The figures below come from the CI run of commit 7055b10 (`bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run` on signoff/input_core.toml and signoff/tiara_bioz.toml, 2026-12-24). Both configurations ended in SIGNOFF PASS, with all 46 spec items of tiara_bioz met, the project's own row thd_400mvpp among them. Every bench simulates the input core from its extracted layout, with the parallel fingers of each device merged, and the other blocks from their schematics with estimated wire loads. signoff labels such a mixed run "schematic" in its own tables, and this page calls it "extracted core". Each figure is the worst over the five corners (tt; ss at 1.7 V, 0 C and 70 C; ff at 1.9 V, 0 C and 70 C), and over 30 fixed-seed mismatch samples at each corner where the row says so. Figures tagged model come from the Python model, fitted at each corner to block simulations of the same netlists.

| row | limit | result | where | netlist | status |
|---|---|---|---|---|---|
| gain at 100 kHz | 19.6 to 20.4 V/V | 19.92 to 20.01 V/V | all corners | extracted core | met |
| gain at 100 kHz, mismatch | 19.6 to 20.4 V/V | 19.83 to 20.13 V/V | ss_cold sample 10 lowest | extracted core | met |
| upper -3 dB bandwidth | at least 1.5 MHz | 3.09 MHz | ss_cold | extracted core | met |
| gain at 10 kHz over gain at 50 Hz | at least 20 dB | 25.7 dB | ss_hot | extracted core | met |
| CMRR at 100 kHz | at least 65 dB | 103.6 dB | ff_hot | extracted core | met |
| CMRR at 100 kHz, mismatch | at least 65 dB | 76.2 dB | ss_cold sample 23 | extracted core | met |
| PSRR at 10 kHz, input-referred, ripple on vdd, vref returned to vss | at least 60 dB | 91.2 dB | ss_hot | extracted core | met |
| PSRR at 1 MHz, input-referred, ripple on vdd, vref returned to vss | at least 35 dB | 64.1 dB | ss_cold | extracted core | met |
| input noise at 100 kHz | at most 25 nV/rtHz | 17.8 nV/rtHz | ss_hot | extracted core | met |
| supply current | at most 1.2 mA | 1.040 mA | tt | extracted core | met |
| loop A phase margin | at least 45 deg | 53.2 deg | ss_cold | extracted core | met |
| loop B phase margin | at least 45 deg | 67.1 deg | ff_hot | extracted core | met |
| servo phase margin | at least 45 deg | 89.6 deg | ff_hot | extracted core | met |
| start-up, supply ramp to within 10 mV | at most 5 ms | 0.017 ms | ss_cold | extracted core | met |
| whole circuit with the counter, tt | 19.6 to 20.4 V/V | 20.006 to 20.012 V/V | both 50 Hz peaks | extracted core | met |
| whole circuit with the counter | 19.6 to 20.4 V/V | 19.92 to 20.01 V/V | ss_cold lowest | extracted core | met |
| model against the transistors, gain at 100 kHz | at most 0.2 dB | 0.0031 to 0.0085 dB | ss_cold largest | model | met |
| counter bench, mismatches | 0 | 0 | | RTL | met |
| counter reset test, unknown outputs | 0 | 0 | | RTL | met |
| counter setup slack, slow and fast corners, 5% derate | at least 0 ns | 78.18 and 79.41 ns | | routed counter | met |
| counter hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.933 and 0.273 ns | | routed counter | met |
| counter routing DRC and antenna violations | 0 | 0 | | routed counter | met |
| THD at 100 kHz, 200 mVpp (stretch) | at most -60 dBc | -74.1 dBc | ss_hot | extracted core | met |
| output offset, mismatch at tt (stretch) | at most 5 mV | 3.06 mV | sample 3 | extracted core | met |

The project's own rows, in the same run:

| row | limit | result | where | status |
|---|---|---|---|---|
| least source-drain voltage of the input and output drain cascodes over a 200 mVpp period, common mode at 0.45 and 0.55 V | at least 100 mV | 182 mV and 157 mV | ff_hot | met |
| the same for the input tails and their cascodes | at least 100 mV | 210 mV and 150 mV | ss_cold, 0.55 V | met |
| the same for the output tails and their cascodes | at least 100 mV | 211 mV and 197 mV | ss_cold, 0.55 V | met |
| THD at 100 kHz, 400 mVpp | at most -60 dBc | -61.5 dBc | ff_hot | met |
| CMRR at 1 MHz, larger electrode on either input | at least 65 dB | 77.7 dB | ss_hot | met |
| the same, mismatch | at least 65 dB | 68.0 dB | ff_cold sample 1 | met |
| CMRR at 100 kHz with the larger electrode on inp, nominal and mismatch | at least 65 dB | 107.2 dB and 76.2 dB | ff_cold, ss_cold sample 23 | met |
| gain at 100 kHz with the larger electrode on inp, nominal and mismatch | 19.6 to 20.4 V/V | 19.92 to 20.01 and 19.83 to 20.13 V/V | ss_cold lowest | met |
| gain with 10 mV of electrode offset of either sign, either electrode order | 19.6 to 20.4 V/V | 19.90 to 20.00 V/V | ss_cold lowest | met |
| line rejection with that offset | at least 20 dB | 25.3 dB | ss_hot | met |
| start-up with that offset | at most 5 ms | 0.67 ms | ss_cold | met |
| line rejection from the high-pass time constant with a 200 mVpp, 100 kHz output | at least 20 dB | 23.8 dB | ss_hot | met |
| spread of the gain over common mode 0.45 or 0.55 V, or ±10 mV electrode offset, one at a time, either electrode order | at most 0.5% | 0.29% | ff_hot | met |
| phase of the output against the source at 100 kHz, main bench | at most 10 deg | 2.6 deg | ss_hot | met |
| recovery after a 200 mV, 300 us overload of either sign or a 0.3 V common-mode step | at most 2 ms | 0.75 ms | ss_hot, -200 mV | met |
| the same, 30 mismatch samples at ff_hot | at most 2 ms | 0.61 ms | sample 11 | met |
| the model's gain at 10 kHz, the lower edge of the band | 19.6 to 20.4 V/V | 19.73 to 19.87 V/V (model) | ff_cold lowest | met |

The rows that pick a worst over the electrodes run with the larger electrode on either input: CMRR at 100 kHz and 1 MHz, nominal and mismatch, and the gain rows of the ac and gain_spread benches. The main bench's rows run with the larger electrode on inn only, because each main run takes minutes and the order leaves the ac bench's gain unchanged to five digits (20.032 V/V at tt with either order).

The three planted faults of this configuration were caught: R2 built from four units in the core's schematic and drawing (gain_100k read 15.84 to 15.91 V/V), the integrator capacitor cut to a tenth (the model's gain at 10 kHz read 12.44 to 16.18 V/V), and the counter's reset slip (2569 unknown bits). signoff/input_core.toml passed whole in the same run (DRC, LVS, extraction, loop A's phase margin on the core, and the layout fault caught).

The main bench prints the largest counter line that a least-squares fit finds at the output, 0.0083% of the fundamental (ff_cold), against a design aim of 0.1%. Its one-period window also takes in the servo's settling from the start of the run, so that figure is an upper bound. The long spectrum resolves the lines themselves.

Margins are judged on 300 samples a corner, not on the 30 of CI. On the redrawn core the worst CMRR of 3000 samples (both electrode orders) is 72.7 dB at 100 kHz (ss_cold) and 67.6 dB at 1 MHz (ff_cold), and the gain lies within 19.666 to 20.184 V/V over 1500 samples at 14fba1a (doc/design_notes.md). The CMRR runs were made on the cells of 633c122, before the servo and the output stage were rebuilt, and were not repeated, since the 30-sample CMRR figures of CI did not move. Everything that is open stands in signoff/pending, and the runs at the crossing corners are in doc/crossings.md.

### Second range in CI

The CI run of 98b8c9a (`bash .ci/run` on a clean clone with an empty HOME) ended in SIGNOFF PASS for both configurations, with all 72 spec items of tiara_bioz met and all four planted faults caught, the divider tap slip among them. Its project tests failed in one test of the crossing script (tests/test_crossings.py), which still expected no gain-80 rows in the project's own configuration; the test was fixed at the next commit, e82184b, where `make setup all test` on a clean clone with an empty HOME passed (169 tests, wiring and antenna checks), but the whole CI was not run again. The gain-80 rows in that run, worst over the five corners:

| row | limit | result | where |
|---|---|---|---|
| gain at 100 kHz | 78.4 to 81.6 V/V | 79.875 to 80.124 V/V | ss_cold lowest |
| the same, 30 mismatch samples a corner, either electrode order | 78.4 to 81.6 V/V | highest 80.716 V/V | tt sample 29 |
| whole circuit with the counter, tt | 78.4 to 81.6 V/V | 80.133 V/V | line phase 90 |
| upper -3 dB bandwidth | at least 1.5 MHz | 2.51 MHz | ss_cold |
| 50 Hz rejection, and with ±10 mV of electrode offset | at least 20 dB | 25.65 and 25.29 dB | ss_hot |
| CMRR at 100 kHz and 1 MHz | at least 65 dB | 103.6 and 78.5 dB | ff_hot, ss_hot |
| the same, 30 mismatch samples, either order | at least 65 dB | 76.2 and 67.95 dB | ss_cold sample 23, ff_cold sample 1 |
| PSRR at 10 kHz and 1 MHz, ripple on vdd, vref returned to vss | at least 60 and 35 dB | 91.2 and 55.1 dB | ss_hot, ss_cold |
| input noise at 100 kHz | at most 25 nV/rtHz | 17.9 nV/rtHz | ss_hot |
| loop B and servo phase margins | at least 45 deg | 61.4 and 89.6 deg | ff_hot |
| start-up with ±10 mV of electrode offset | at most 5 ms | 0.92 ms | ss_cold |
| overload recovery | at most 2 ms | 1.16 ms | ss_hot |
| THD at 100 kHz, 200 and 400 mVpp | at most -60 dBc | -74.8 and -67.7 dBc | ss_hot |
| output offset, 30 samples at tt | at most 20 mV | 13.87 mV | sample 2 |
| range change settling, five corners and 30 samples at ff_cold | at most 0.5 us | 0.143 us | ss_cold |
| model against the transistors, and the model's gain at 10 kHz | at most 0.2 dB, 78.4 to 81.6 V/V | 0.0056 dB, 78.95 V/V | ss_cold, ff_cold |

In the same run the supply current at tt read 1.089 mA (the foot buffer draws 55 uA in either range), and the gain-20 main rows read 19.921 to 20.012 V/V.

## Frequency response

![Differential gain against frequency at the five corners](doc/gain.png)

The curves are the ac bench at each corner in the CI run of commit 7055b10, with the extracted core, drawn by scripts/plot_gain.py (`python3 scripts/plot_gain.py --runs DIR`, or `make plots` on the last sign-off in build/). The high-pass corner is the model's small-signal corner, 0.96 to 1.60 kHz over the corners and 1.24 kHz at tt (doc/model.md, make model-records at 7ca64c3), which a 200 mVpp output doesn't move. The carrier bench reads the corner low, because its baseline is taken while the output still settles from the carrier's start. Its 50 Hz rejection is a lower bound. The upper -3 dB point lies between 3.1 and 5.7 MHz.

## Long spectrum

![Output spectrum of the whole circuit with the counter, 640 us window at tt](doc/long_spectrum.png)

`make long-spectrum` runs the whole circuit with the counter for 660 us at tt on the extracted core, and scripts/plot_spectrum.py takes the last 640 us with a Hann window. In the run of b7d3fff (97 minutes) the second and third harmonics are -77.3 and -87.3 dBc, and the largest counter line is -126 dBc (5.2e-5% of the fundamental) at 1601.6 kHz, far below the 0.1% aim. The rise below 80 kHz is the servo settling from the start of the run (design notes, long spectrum).

## Input core layout

![Input core layout, from the row of small devices at the bottom to the tails at the top](doc/input_core_layout.png)

The input core (cells/input_core.spice) is drawn by scripts/draw_core.py. The script has Magic generate each device with the kit's own sky130 procedures, places the devices by hand in rows, and joins them with straight straps: second metal across the fingers of a device, third metal up and down, fourth metal along a block, and fifth metal for the nets that run between blocks (the column on the right) and for the four Kelvin lines. `make layout` writes build/gds/input_core.gds, and `make layout-png` redraws the picture above from it. The GDS is never committed.

| block, bottom to top | devices | arrangement |
|---|---|---|
| small devices | the replica sinks Mk1, Mk2 and their reference Mkd, their bias Mkp, the drain-following pair Mj1/Mj2 with its tail Mjt, Mq, Mta, A's loads, Mpb, Mcb, Mat, A's pair | one row with a fourth-metal track for each of its nets above it; the sinks as D Mk1 Mk2 D Mkd, A's loads as D Mna1 Mx1 Mx2 Mna2 D and A's pair as D Ma1 Ma2 Ma2 Ma1 D |
| NMOS mirror | Mn1, Mn2 | 20/2 um fingers in two rows, drains in the order ABBA repeated eight times in both rows (the order is its own mirror image), two dummy fingers at each end |
| replica diodes | Mr1, Mr2 | D Mr1 Mr2 D, one under each column of the quads, the dummies tied to s1 and s2 |
| input quads | Mi, Mc | a quarter of Mi and a quarter of its Mc in each well, tied to their source; wells A B A B over B A B A |
| resistor array | R1 (16 units), R2 (5 units), 2 dummies | D ABBAC ABBAC C CABBA CABBA D, where A and B are R1's two groups and C is R2; R1's lower heads joined as r1m and its upper heads on one rail for each group; R2's units in series, turning at alternate heads |
| tail cascodes | Mtc1 to Mtc4, Mmc1, Mmc2 | D 1 2 3 4 M N 4 3 2 1 D |
| tails and masters | Mt1 to Mt4, Mm1, Mm2 | 28/1 um fingers in two rows, the second row the first in reverse, a dummy pair at each end |

The routing into the matched nodes is mirrored. In the quads, each column carries ten third-metal tracks, and the odd columns take the even columns' order with sides 1 and 2 swapped, so every track has a mirror track with the same neighbours and the same devices under it. The quads' buses, the small row's tracks and the spine are ordered so that the order reversed, with the sides swapped, is the same order. Each matched node then couples to the other side's nodes as its partner does (design notes, "Mirrored routing in the input core").

Each Kelvin line runs from the bus of its tail cascode to a single via4 array on its resistor, which carries the label of the net. R1's lines (s1, s2) run on down to the buses of the input pair's sources, so the wire to each Mi source carries only Mi's current. R2's lines (s3, s4) meet its two end units, so R2's current flows from the tail I3 to the tail I4 inside the core, and the wires from the pins s3 and s4 to the Mo sources in gm_out carry only Mo's constant current.

| port | pin | place |
|---|---|---|
| inp, inn | met4 (71/16) | left edge, at the quads' buses |
| s3, s4 | met4 | left edge, at the tail cascodes' buses |
| nbias, d2, d2s | met4 | left edge, at the small row's tracks, with d2 beside d2s so that the top cell can join them with a short strap |
| vdd, vss | met5 (72/16) | top edge, on the spine |

The small devices are one table at the head of the script. A new size, or a new device such as a cascode in series with Mk1, is a one-line edit there, and the row, its tracks and its straps follow from the table.

The drawing departs from the plan in a few places. A tail of five 112 um fingers cannot be centred in one row, so the tails and masters use 28 um fingers in two rows that mirror each other through the centre. The mirror uses 20 um fingers because 40 um fingers leave drain area more than 15 um from a tap (the latch-up rule). Mmc1 and Mmc2 are one unit each, side by side, so they are not common-centroid by themselves. A's pair and loads are interleaved by whole units, each with its own guard ring, rather than finger by finger. In the mirror, d2's drain bars still cross the gate fingers, which are all on d1. Total widths and lengths are the schematic's throughout.

### Checks of the drawn core

signoff/input_core.toml signs the core off as a block of kind analog: DRC in the kit's KLayout deck and Magic's full rules, LVS against the schematic, extraction of capacitance, and loop A's phase margin on the extracted core, loaded by comp_a and gm_out, at tt, ss_cold and ff_hot. While you draw, `signoff extract signoff/input_core.toml input_core` runs the extraction and LVS alone.

Extraction gives capacitance only, so `make wiring` (part of `make test`) checks the wiring in series with R1 and R2 instead. scripts/resistor_wiring.py follows each resistor's path in the GDS from one Kelvin label to the other (s1 to s2, s3 to s4), solves its straps, contacts and vias as a mesh of squares with the typical sheet and cut resistances of the kit's Magic technology file, and fails above its limit. The limits are 0.5 Ohm on R1 and 10 Ohm on R2, each 0.2% of gain. It counts the units that carry current, and fails when that count or the bodies' resistance differs from the schematic's, so a unit that lost a via fails the check. It also fails when a contact other than the resistor's own joins its path, which would break the Kelvin joints.

`make antenna` runs the kit's antenna rules on the core in Magic (in build/antenna/, about 80 s) and fails when Magic reports a violation or does not finish.

| check | limit | result |
|---|---|---|
| DRC | no error | clean |
| LVS | match | match |
| wiring in series with R1 | at most 0.5 Ohm | 0.282 Ohm, 0.12% of gain |
| wiring in series with R2 | at most 10 Ohm | 6.47 Ohm, 0.14% of gain |
| antenna rules | no violation | none |
| loop A phase margin, extracted core | at least 45 deg | 53.3 deg (ss_cold), 58.4 deg (tt), 66.0 deg (ff_hot) |
| planted fault (s2's Kelvin via left out) | LVS fails | caught |
| area | | 305.4 x 400.0 um (0.122 mm²) |

These figures come from `signoff run signoff/input_core.toml` (SIGNOFF PASS), `make wiring` and `make antenna` on the layout script of commit 1325ca2, run outside CI. The models configuration lists the core's layout, so every bench of the whole amplifier simulates the extracted core. `make merged` extracts it and merges the parallel fingers of each device, which share their nets and size, into one device (build/merged/input_core.spice, through signoff's extracted key). The kit's mismatch scales with the whole device's area, so a merged device draws the same spread as its fingers would together. The 488 fingers become 40 transistors, and CMRR at tt reads the same to 0.001 dB on either netlist.

## Model

model/tiara.py is a small-signal model of the whole amplifier, written as its equations. The gain is

    G(s) = [2·k·t_in/R1 · T_A/(1 + T_A)] · [R2/2 · r_out · T_B/(1 + T_B) / (1 + g_t·R2/2 · r_out · T_B/(1 + T_B))] / (β · (1 + T_S))

where T_A and T_B are the loop gains of loops A and B (a DC gain with real poles and zeros), k the copy ratio of the tails, t_in the share of the input that appears across R1, r_out the output stage's ratio of fb to (I3 − I4)·R2/2, g_t the output conductance of one cascoded output tail, and β the divider's ratio of fb to out about vref (1 at gain 20, near 1/4 at gain 80). Loop B and the servo both hold fb, so T_B is taken through the divider and falls with β. The servo closes T_S = −Gm_s·Gm_i·(R2/2 + 1/gm_Mo)·T_B/(1 + T_B)·H(s)/(G + sC), with the OTA's transconductance Gm_s, the integrator node's conductance G and capacitance C (the OTA's finite gain is Gm_s/G), the correction pair's Gm_i, and a fitted shape H(s) for the OTA's own poles and feedthrough. The high-pass corner is therefore Gm_s·Gm_i·(R2/2 + 1/gm_Mo)/(2πC) in both ranges. The model also gives CMRR from the input stage's common-mode conversion, input-referred PSRR from each stage's supply response, and the input noise density from each stage's own.

The model bench (model/bench.py, bench `model`) writes its own decks through signoff's header and netlist, simulates the input stage, the output stage with fb_div, the servo and one resistor unit at the corner, fits every parameter, sweeps 1 Hz to 100 MHz, and compares the gain at 100 kHz with the whole amplifier's ac deck, which it also runs. Like the decks, it takes gain_hi from signoff (`--at gain_hi=1`, or a row's `at`), reads 0 when a run sets none, and fails on any other value than 0 or 1. Every deck drives gain_hi through the fixture's range_select, so amplifier B's Miller capacitor and the divider are those of the range. β is read from the output stage's own deck between 1 and 10 kHz, so the trim above the string is in it. Loop B is opened at fb after the divider and read from a voltage and a current injection together, because the tap's 7.5 kOhm is not small against fb's gates above a few MHz.

The bench prints model.gain_diff_db and the model's own figures, among them model.gain_10k, model.divider_ratio and model.loop_b_crossover_mhz. These rows hold them:

| row | gain_hi | figure | limit |
|---|---|---|---|
| model_agreement (locked) | 0 | model.gain_diff_db | at most 0.2 dB |
| model_agreement_gain80 | 1 | model.gain_diff_db | at most 0.2 dB |
| gain_10k_model | 0 | model.gain_10k | 19.6 to 20.4 V/V |
| gain_10k_model_gain80 | 1 | model.gain_10k | 78.4 to 81.6 V/V |

The planted fault tests/faults/integrator_cap_slip.patch cuts the integrator capacitor to a tenth, and gain_10k_model catches it. On a patched copy at ss_hot the model's gain at 10 kHz read 16.18 V/V at gain 20 and 65.09 V/V at gain 80.

`signoff sim signoff/tiara_bioz.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at gain_hi=0,1 -j 2` at e05002a gave these figures (extracted core, other blocks schematic):

| corner | gain 20 at 100 kHz, model / transistors (V/V) | difference (dB) | gain 20 at 10 kHz, model (V/V) | gain 80 at 100 kHz, model / transistors (V/V) | difference (dB) | gain 80 at 10 kHz, model (V/V) | β |
|---|---|---|---|---|---|---|---|
| tt | 20.010 / 20.006 | 0.0017 | 19.87 | 80.167 / 80.124 | 0.0046 | 79.61 | 0.2479 |
| ss_cold | 19.927 / 19.921 | 0.0026 | 19.84 | 79.927 / 79.875 | 0.0056 | 79.60 | 0.2477 |
| ss_hot | 19.950 / 19.948 | 0.0011 | 19.87 | 79.981 / 79.938 | 0.0047 | 79.70 | 0.2478 |
| ff_cold | 19.977 / 19.974 | 0.0012 | 19.73 | 79.915 / 79.883 | 0.0035 | 78.95 | 0.2483 |
| ff_hot | 19.993 / 19.991 | 0.0009 | 19.77 | 79.922 / 79.889 | 0.0035 | 79.07 | 0.2484 |

r_out is taken at fb and β apart from it, so a model that left the divider out reads 20 V/V at gain 80 and fails both rows of that range. A change inside a block that moves r_out, k or t_in is still absorbed by the fit, because they are solved from the block decks.

R2 lies in the input core, so the input stage's deck drives s3 and s4 together to read the tails' conductance, with no signal across R2, and the output stage's decks take a copy of R2's five units between s3 and s4.

`make model-records` runs the same bench with the stages' DC transfers at the five corners and writes doc/model.md (parameters, the gain from 1 Hz to 100 MHz against the transistors, CMRR, PSRR and noise against frequency, and linearity over the output range) and doc/model_gain.png.

![Gain and phase against frequency, model and transistors](doc/model_gain.png)

The plot is from `make model-records` at 7ca64c3, with the model as lines and the whole amplifier's ac deck as dots, at the five corners (extracted core, gain 20). Above about 2 MHz the model leaves out the input capacitance and the poles past the fitted range of its loops. The fit of loop B (three poles and two zeros) meets the transistors within 0.4 to 0.9% up to 1 MHz, and the model's upper -3 dB corner reads 3.4 to 6.8 MHz against the transistors' 3.1 to 5.9 MHz. At gain 80 the loop's fit is within 1.1 to 2.2%, and the corner reads 4.0 to 8.3 MHz against 2.5 to 6.3 MHz, because the model holds r_out and β at their values between 1 and 10 kHz while the transistors' fall above 1 MHz (at ss_hot the tracking of s3 and s4 is 0.90 at 3 MHz). No row judges that corner, and the gain at 100 kHz agrees within 0.006 dB in both ranges.

## Counter

The 8-bit counter in logic/counter.sv runs at 10 MHz on the same supply grid as the amplifier, and the main bench simulates its transistors. Its logic has three checks of its own, all run by signoff in CI.

| bench | what it does | figures |
|---|---|---|
| logic (scripts/logic_bench.py) | logic/counter_tb.sv checks every output against a reference count every cycle through eleven wraps, with reset asserted at random points from a fixed seed; logic/counter_reset_tb.sv starts from an unknown state and fails on any unknown output after reset | logic.failures, logic.unknowns |
| flow (scripts/counter_flow.py) | runs the kit's stock OpenROAD flow (sky130hd) with logic/config.mk and logic/counter.sdc: a 100 ns clock, a 5% derate, CORNERS = slow fast with ss_n40C_1v60 and ff_n40C_1v95 | flow.setup_slack_slow_ns, _fast_ns, flow.hold_slack_slow_ns, _fast_ns, flow.violations |

`make logic` and `make flow` run them outside signoff. The flow's per-corner slacks come from a report written inside the flow's own final step (logic/counter_corners.tcl), because its stock metrics give only the worst over both corners, and the script checks them against those metrics. The planted fault tests/faults/counter_reset_slip.patch leaves the top bit out of the reset, and the reset test catches it.

## Using the project

The sign-off tool `signoff` is needed. It is installed on the project's machines, and only its last line, SIGNOFF PASS, is a sign-off. Every other verdict, SIGNOFF OPEN among them, means that items are still open, and those stand in signoff/pending.

On a fresh machine, these two commands do the set-up and run the checks:

| command | what it does |
|---|---|
| `make main-tt` | builds the counter netlist and runs the whole circuit with the counter at tt |
| `make test` | builds everything and runs the project's tests |

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off as CI does (`bash .ci/run`). `make crossings` runs the short benches outside CI at the corners that cross process against supply, temperature and the passives, and writes the results, misses included, to doc/crossings.md. `make crossings-gain80` runs the rows at gain 80 at the same corners, with the distortion bench as well, and writes doc/crossings_gain80.md.

The records that are too long for CI have make targets of their own, and their results are committed.

| command | writes | time |
|---|---|---|
| `make model-records` | doc/model.md and doc/model_gain.png, the model at the five corners | about 11 minutes |
| `make long-spectrum` | doc/long_spectrum.png, the whole circuit with the counter over a 640 us window at tt | about 2 hours |
| `make corner-figures` | doc/corner_figures.md, the short benches at the five corners | about 10 minutes, two runs at a time |
| `make crossings` | doc/crossings.md | about 6 minutes, three runs at a time |
| `make output-range RANGE_JOBS=6` | doc/output_range.md, THD against the output swing at the five corners | about 5 minutes, six runs at a time |

`make curves` runs the sweeps in benches/curves/ (CMRR, input-referred PSRR and input noise from 10 Hz to 100 MHz) at the five corners, each run in about 20 s, and then scripts/plot_curves.py draws doc/cmrr.png, doc/psrr.png and doc/noise.png and writes the datasheet figures to doc/curves.md. With `make -j2 curves` the fifteen runs take about 3 minutes. `make area` writes the area estimate to doc/area.md, from the input core's layout and the device areas of the other cells.

## Run times

In the CI run of commit 98b8c9a on the 8-core machine, with nothing else running, `bash .ci/run` took 30.6 minutes of wall time, just over the 30-minute aim, and the miss stands in signoff/pending as ci_time. Its spec check of tiara_bioz took 28.6 minutes and the four faults 82 s, with the project tests and signoff/input_core.toml running beside it. The main bench now runs 15 us (5 us to settle and one signal period), where it ran 45 us, and eleven main runs share the machine. The CI run of 7055b10 took 35.7 minutes with ten 45 us main runs and the checks one after another. The benches simulate the extracted core with its parallel fingers merged, 40 transistors where Magic extracts 488 fingers. A machine with two cores takes about four times as long.

On the same machine `make layout` takes 4 s, `make merged` about 20 s, `make wiring` 15 s, `make antenna` about 80 s, `signoff extract signoff/input_core.toml input_core` 14 to 20 s, and the whole `signoff run signoff/input_core.toml` about a minute.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reasons for the sizes beside the devices |
| benches/ | ngspice decks, the shared fixture (electrodes, supply grid, load), the spectrum measurement, and the datasheet sweeps in benches/curves/ |
| logic/ | the counter that shares the supply, its Yosys script, its testbench and reset test, and its OpenROAD flow settings |
| model/ | the small-signal model, its bench and its records |
| scripts/ | the writer of the counter's SPICE netlist, the counter's bench and flow scripts, the gain, rejection, noise and spectrum plots, the per-corner figures, the area estimate, the crossing runs, the output-range sweep, and the input core's layout, wiring and antenna checks, finger merging and picture |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurements and scripts, with self-made inputs in tests/cases/ |
| doc/ | the datasheet, design notes, the design review, the model records, the crossing record, the curves, the per-corner figures and the area estimate |
