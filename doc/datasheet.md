# TIARA-BIOZ datasheet

TIARA-BIOZ is the voltage-sense instrumentation amplifier of a wearable bioimpedance (EIT) chip in SKY130. You connect it to two skin electrodes, and it amplifies their difference by 20, or by 80 with gain_hi high, from 10 kHz to 1 MHz into a 2 pF sampling capacitor, single-ended about a 0.5 V reference. It uses indirect current feedback, so its common-mode rejection rests on matched transconductors and not on matched resistor dividers. A Gm-C servo holds the output at the reference and rejects electrode offset and 50 Hz line pickup with a high-pass corner near 1 kHz. The amplifier has no trim, so every figure below is untrimmed.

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

Amplifier A steers the tails until the input pair carries equal currents, which places the input difference across R1. The matched tails I3 and I4 copy that current difference into the output transconductor, and amplifier B drives the output until Mo1 and Mo2 balance. The gain is therefore R2/R1, a ratio of identical resistor units. The servo integrates fb against vref and steers a correction current into e1 and e2.

fb_div closes loop B. With gain_hi low, fb is out and the gain is 20. With gain_hi high, fb is the tap of a string of four equal units from out to a foot that a buffer holds at vref, so the output must swing four times as far for the same current in R2, and the gain is 80. Amplifier B's Miller capacitor drops to a third at the same time. Because the servo senses fb, its corner is the same in both ranges, and its offset reaches the output multiplied by the range's gain over 20.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes |
| vref | input | output reference, 0.5 V |
| ibias | input | bias current, 10 uA into the pin |
| gain_hi | input | range select, 1.8 V CMOS: low for a gain of 20, high for 80 |
| out | output | single-ended output about vref |
| vdd, vss | supply | analog supply and ground |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply, vdd to vss | 1.7 | 1.8 | 1.9 | V |
| temperature | 0 | 27 | 70 | C |
| bias current into ibias | | 10 | | uA |
| reference at vref | | 0.5 | | V |
| input common mode, including 50 mV peak of 50 Hz pickup | 0.45 | 0.5 | 0.55 | V |
| DC offset between the electrodes | -10 | | 10 | mV |
| load at out | | 2 | | pF |
| output, THD at most -60 dBc at 100 kHz, gain 20 | 0.29 | 0.5 | 0.71 | V |
| output, THD at most -60 dBc at 100 kHz, gain 80 | 0.30 or less | 0.5 | 0.70 or more | V |
| gain_hi, high level | 1.7 | 1.8 | vdd | V |

The testbenches model each electrode as 1 kOhm in series with 51 kOhm parallel 47 nF, with the second electrode exactly 10% higher in impedance. The supply reaches the amplifier and a 10 MHz sky130_fd_sc_hd counter through a shared resistive grid. You must provide vref and ibias yourself, because the amplifier contains no reference. Return the vref source to the amplifier's vss pin. With vref returned to another ground, ripple on vss fails the 35 dB PSRR limit at 1 MHz at the slow corners.

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.7 V, 0 and 70 C, passives high) and ff_cold and ff_hot (ff, 1.9 V, 0 and 70 C, passives low). Min and max are taken over the five corners, and typical is tt. Where a row is marked as a mismatch run, its figure is the worst of 30 fixed-seed samples at each of its corners. The limits are the specification's, and the project's own for the gain spread, the headroom, the overload recovery, the rejection with a 100 kHz output and the rows with electrode offset. The 0.1% for the counter line is a design aim that no row judges.

Every figure comes from the whole amplifier with the input core simulated from its extracted layout and the other blocks from their schematics with estimated wire loads. The table tags these "extracted core". signoff prints "schematic" for such runs in its own output, because not every block is extracted. The run column names where each figure was made:

- CI run of 7055b10: the project's `bash .ci/run`, whose figures are in the README.
- make corner-figures at f18f4f1: doc/corner_figures.md, nominal runs at the five corners.
- make corner-figures at e8c2c4b and 19c1c71: doc/corner_figures.md and doc/corner_figures_gain80.md, the same runs on the cells with the second range, at gain 20 and at gain 80.
- make curves at fceab90: doc/curves.md, sweeps from 10 Hz to 100 MHz at the five corners.
- make model-records at f18f4f1: doc/model.md, the model fitted to block simulations at the five corners.
- make output-range at 14fba1a: doc/output_range.md, THD of the thd bench from 200 to 800 mVpp at the five corners.

The circuits of 14fba1a, f18f4f1, 7055b10 and fceab90 are the same, since the commits between them change only a comment in amp_b, a test and documents. The cells of e8c2c4b and 19c1c71 carry the second range (fb_div, the switched Miller capacitor, the servo on fb), and at gain 20 they differ from the earlier ones by the string and the running foot buffer on out. Rows still tagged with the earlier runs were not repeated on them.

| parameter | conditions | min | typ | max | unit | limit | netlist | run |
|---|---|---|---|---|---|---|---|---|
| gain | 100 kHz | 19.920 | 20.005 | 20.005 | V/V | 19.6 to 20.4 | extracted core | make corner-figures at e8c2c4b |
| gain, mismatch run | 100 kHz, either electrode order | 19.83 |  | 20.13 | V/V | 19.6 to 20.4 | extracted core | CI run of 7055b10 |
| gain | 10 kHz | 19.728 | 19.858 | 19.861 | V/V |  | extracted core | make corner-figures at e8c2c4b |
| gain | 100 kHz, ±10 mV electrode offset | 19.903 | 19.993, 20.000 | 20.000 | V/V | 19.6 to 20.4 | extracted core | make corner-figures at f18f4f1 |
| gain spread | common mode 0.45 or 0.55 V, or ±10 mV electrode offset, one at a time, either electrode order |  |  | 0.29 | % | at most 0.5 | extracted core | CI run of 7055b10 |
| gain with the counter running | 100 kHz transient, both 50 Hz peaks | 19.92 | 20.01 | 20.01 | V/V | 19.6 to 20.4 | extracted core | CI run of 7055b10 |
| upper -3 dB bandwidth | relative to the gain at 100 kHz | 3.09 | 4.39 | 5.84 | MHz | at least 1.5 | extracted core | make corner-figures at e8c2c4b |
| 50 Hz rejection | gain at 10 kHz over gain at 50 Hz | 25.7 | 27.9 | 30.0 | dB | at least 20 | extracted core | make corner-figures at f18f4f1 |
| 50 Hz rejection | ±10 mV electrode offset | 25.3 | 27.4, 27.4 | 29.4 | dB | at least 20 | extracted core | make corner-figures at f18f4f1 |
| 50 Hz rejection | from the high-pass time constant, 200 mVpp output at 100 kHz, a lower bound (below) | 23.8 | 26.1 |  | dB | at least 20 | extracted core | CI run of 7055b10 |
| high-pass corner | carrier bench, 200 mVpp output at 100 kHz, reads low (below) | 0.78 | 1.01 | 1.30 | kHz |  | extracted core | CI run of 7055b10 |
| gain, model | 10 kHz | 19.73 | 19.87 | 19.87 | V/V | 19.6 to 20.4 | model | make model-records at f18f4f1 |
| high-pass corner, model | Gm_s·Gm_i·(R2/2 + 1/gm_Mo)/(2πC) | 0.96 | 1.24 | 1.60 | kHz |  | model | make model-records at f18f4f1 |
| model against transistors | magnitude of the gain difference at 100 kHz | 0.0031 | 0.0053 | 0.0085 | dB | at most 0.2 | model | make model-records at f18f4f1 |
| CMRR | 10 kHz | 123.3 | 125.4 | 125.5 | dB |  | extracted core | make curves at fceab90 |
| CMRR | 100 kHz | 103.6 | 105.6 | 105.6 | dB | at least 65 | extracted core | make corner-figures at e8c2c4b |
| CMRR, mismatch run | 100 kHz, either electrode order | 76.2 |  |  | dB | at least 65 | extracted core | CI run of 7055b10 |
| CMRR | 1 MHz | 77.7 | 81.7 | 83.5 | dB | at least 65 (project's own) | extracted core | make curves at fceab90 |
| CMRR, mismatch run | 1 MHz, either electrode order | 68.0 |  |  | dB | at least 65 (project's own) | extracted core | CI run of 7055b10 |
| PSRR, input-referred | 10 kHz, ripple on vdd, vref returned to vss | 91.1 | 91.2 | 93.0 | dB | at least 60 | extracted core | make corner-figures at e8c2c4b |
| PSRR, input-referred | 1 MHz, ripple on vdd, vref returned to vss | 62.6 | 69.2 | 77.9 | dB | at least 35 | extracted core | make corner-figures at e8c2c4b |
| input noise density | 1 kHz | 109.4 | 111.7 | 116.3 | nV/rtHz |  | extracted core | make curves at fceab90 |
| input noise density | 10 kHz | 36.2 | 37.3 | 38.2 | nV/rtHz |  | extracted core | make curves at fceab90 |
| input noise density | 100 kHz | 16.2 | 16.9 | 17.8 | nV/rtHz | at most 25 | extracted core | make corner-figures at e8c2c4b |
| input noise density | 1 MHz | 11.5 | 12.4 | 14.0 | nV/rtHz |  | extracted core | make curves at fceab90 |
| input noise, integrated | 10 kHz to 1 MHz | 13.34 | 14.13 | 15.28 | uVrms |  | extracted core | make curves at fceab90 |
| supply current | settled, from a transient, either range | 1.050 | 1.089 | 1.125 | mA | at most 1.2 at tt | extracted core | make corner-figures at e8c2c4b and 19c1c71 |
| loop A phase margin |  | 53.2 | 58.4 | 66.1 | deg | at least 45 | extracted core | make corner-figures at e8c2c4b |
| loop B phase margin |  | 66.0 | 77.3 | 82.7 | deg | at least 45 | extracted core | make corner-figures at e8c2c4b |
| servo phase margin |  | 89.6 | 89.7 | 89.7 | deg | at least 45 | extracted core | make corner-figures at e8c2c4b |
| start-up | supply ramp from zero until out stays within 10 mV of vref | 0.013 | 0.015 | 0.017 | ms | at most 5 | extracted core | make corner-figures at f18f4f1 |
| start-up | ±10 mV electrode offset | 0.42 | 0.54, 0.53 | 0.67 | ms | at most 5 | extracted core | make corner-figures at f18f4f1 |
| THD | 100 kHz, 200 mVpp output |  | -79.8 | -74.1 | dBc | at most -60 (stretch) | extracted core | CI run of 7055b10, typical from make output-range at 14fba1a |
| output offset from vref | no mismatch | 0.00007 | 0.00014 | 0.00017 | mV |  | extracted core | make corner-figures at e8c2c4b |
| output offset from vref, mismatch run | tt only, 300 samples (first 30: 3.06 mV) | | 1.11 mean, 0.77 standard deviation | 3.06 | mV | at most 5 (stretch) | extracted core | `signoff sim signoff/tiara_bioz.toml offset --corner tt --samples 300` at 7055b10 |
| output offset from vref, mismatch run | tt only, 30 samples |  |  | 3.06 | mV | at most 5 (stretch) | extracted core | CI run of 7055b10 |
| overload recovery | 200 mV differential of either sign or 0.3 V common-mode step, 300 us |  |  | 0.75 | ms | at most 2 | extracted core | CI run of 7055b10 |
| overload recovery, mismatch run | ff_hot only |  |  | 0.61 | ms | at most 2 | extracted core | CI run of 7055b10 |
| output range | THD at most -60 dBc at 100 kHz, about vref | 0.29 |  | 0.71 | V |  | extracted core | make output-range at 14fba1a |
| output swing at -60 dBc THD | 100 kHz, worst corner ss_cold | 417 | 654 |  | mVpp |  | extracted core | make output-range at 14fba1a |
| output swing at -40 dBc THD | 100 kHz, worst corner ss_cold | 644 |  |  | mVpp |  | extracted core | make output-range at 14fba1a |
| THD | 100 kHz, 400 mVpp output |  | -70.0 | -61.5 | dBc | at most -60 (project's own) | extracted core | make output-range at 14fba1a |
| static nonlinearity, model | 0.3 to 0.7 V out, largest deviation from a straight line | 0.03 | 0.04 | 0.39 | mV |  | model | make model-records at f18f4f1 |
| drain cascode headroom | 200 mVpp output, common mode at 0.45 and 0.55 V | 157 |  |  | mV | at least 100 | extracted core | CI run of 7055b10 |
| tail and tail cascode headroom | 200 mVpp output, common mode at 0.45 and 0.55 V | 150 |  |  | mV | at least 100 | extracted core | CI run of 7055b10 |
| counter line at the output | largest line by a least-squares fit over one counter period, an upper bound |  |  | 0.0083 | % | at most 0.1 | extracted core | CI run of 7055b10 |
| counter line at the output | largest line in a 640 us Hann-windowed spectrum at tt | | 5.2e-5 | | % | at most 0.1 | extracted core | make long-spectrum at b7d3fff |
| harmonics at the output | 100 kHz, 200 mVpp, 640 us spectrum at tt | | -77.3, -87.3 | | dBc | | extracted core | make long-spectrum at b7d3fff |

Where a typical entry holds two figures, they are for -10 mV and +10 mV of electrode offset. The carrier bench reads the corner low, because its baseline is taken while the output still settles from the carrier's start. Its 50 Hz rejection is a lower bound. Where a corner figure is wanted, take the model's small-signal corner (0.96 to 1.60 kHz, the row below), which a 200 mVpp output doesn't move. Overload recovery is counted from the release of a differential overload and from the first edge of the common-mode step, until the output stays within 10 mV of its own level before the overload. The output range is measured with the thd bench from 200 to 800 mVpp at the five corners (doc/output_range.md). THD reaches -60 dBc at 417 mVpp at ss_cold and 418 mVpp at ff_hot, and later at the other corners, so the linear range is 0.29 to 0.71 V at every corner. At ss_cold the output tails run out of headroom at the top of the swing, and at ff_hot the output pair and its cascodes at the bottom. The headroom and counter rows are measured at 200 mVpp (0.4 to 0.6 V). Over 0.3 to 0.7 V, the model composes the DC transfers of the input and output stages, and their largest deviation from a straight line is 0.39 mV at ff_hot (0.10% of the range). That figure is static and leaves out the servo and every dynamic term.

## Second gain range

With gain_hi high the gain is 80, and the same rows hold at the gain-20 limits scaled to the range (the gain within 2% of 80, the output offset within four times 5 mV). The figures below are for gain_hi high, with the same corners and netlists as above. C means make corner-figures at 19c1c71 (doc/corner_figures_gain80.md), M the 300-sample runs `signoff sim signoff/tiara_bioz.toml ac|cmrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 300 --at gain_hi=1 --at larger_on_inp=0[,1]` at e8c2c4b, and X make crossings-gain80 at 4b6f515 (doc/crossings_gain80.md). The cells are the same at all three.

| parameter | conditions | min | typ | max | unit | limit | run |
|---|---|---|---|---|---|---|---|
| gain | 100 kHz | 79.875 | 80.124 | 80.124 | V/V | 78.4 to 81.6 | C |
| gain, 300 mismatch samples a corner | 100 kHz | 78.849 |  | 80.840 | V/V | 78.4 to 81.6 | M |
| gain | 10 kHz | 78.936 | 79.575 | 79.643 | V/V |  | C |
| upper -3 dB bandwidth | relative to the gain at 100 kHz | 2.51 | 3.63 | 6.32 | MHz | at least 1.5 | C |
| 50 Hz rejection | gain at 10 kHz over gain at 50 Hz | 25.7 | 27.8 | 30.0 | dB | at least 20 | C |
| CMRR | 100 kHz | 103.6 | 105.6 | 105.6 | dB | at least 65 | C |
| CMRR, 300 mismatch samples a corner | 100 kHz, either electrode order | 72.7 |  |  | dB | at least 65 | M |
| CMRR | 1 MHz | 78.5 | 82.6 | 83.9 | dB | at least 65 | C |
| CMRR, 300 mismatch samples a corner | 1 MHz, either electrode order | 67.6 |  |  | dB | at least 65 | M |
| PSRR, input-referred | 10 kHz, ripple on vdd, vref returned to vss | 91.2 | 91.6 | 92.2 | dB | at least 60 | C |
| PSRR, input-referred | 1 MHz, ripple on vdd, vref returned to vss | 55.1 | 61.8 | 66.3 | dB | at least 35 | C |
| input noise density | 100 kHz | 16.2 | 17.0 | 17.9 | nV/rtHz | at most 25 | C |
| loop B phase margin |  | 61.4 | 72.3 | 76.8 | deg | at least 45 | C |
| servo phase margin |  | 89.6 | 89.6 | 89.7 | deg | at least 45 | C |
| start-up | supply ramp from zero | 0.013 | 0.015 | 0.018 | ms | at most 5 | C |
| start-up | ±10 mV electrode offset |  |  | 0.92 | ms | at most 5 | CI run of 98b8c9a |
| overload recovery | as at gain 20 |  |  | 1.16 | ms | at most 2 | CI run of 98b8c9a |
| THD | 100 kHz, 200 and 400 mVpp output |  |  | -74.8, -67.7 | dBc | at most -60 | CI run of 98b8c9a |
| output offset from vref, mismatch run | tt only, 30 samples |  |  | 13.87 | mV | at most 20 | CI run of 98b8c9a |
| gain with the counter running | 100 kHz transient, tt, line at its peak |  | 80.13 |  | V/V | 78.4 to 81.6 | CI run of 98b8c9a |
| gain and every row above | crossing corners (sf, fs, passives opposite) | 79.24 |  | 80.57 | V/V | 78.4 to 81.6 | X |
| CMRR at 1 MHz, 30 mismatch samples | crossing corners | 70.1 |  |  | dB | at least 65 | X |
| THD | 100 kHz, 400 mVpp output, sf and fs crossings |  |  | -70.8 | dBc | at most -60 | X |

The gain's systematic terms (loop B's finite gain, the output transconductor and servo, the foot's movement) take 0.93 to 1.26% off four times the gain of 20, and a 474 Ohm trim above the string centres them. Over 1500 samples the gain-80 spread is 0.25 to 0.33 V/V rms a corner, against 0.062% for the divider's own ratio. The worst CMRR samples are the same seeds that are worst at gain 20, because the input stage sets the rejection in both ranges.

### Range change

A change of gain_hi moves fb from out to the tap or back. fb and the servo's integrator hold across the edge, so the output steps only by the difference of the two ranges' offsets and settles within loop B's time. The range bench drives gain_hi through 1 kOhm with 1 ns edges, changes the range at 0.4 ms and back at 0.8 ms, and times each edge until the output stays within 10 mV of the new range's own level.

| parameter | conditions | min | max | unit | limit | run |
|---|---|---|---|---|---|---|
| settling after a change of range | five corners, either start | 0.052 | 0.143 | us | at most 0.5 | `signoff sim signoff/tiara_bioz.toml range` at e8c2c4b |
| settling after a change of range | 30 mismatch samples at ff_cold | 0.044 | 0.086 | us | at most 0.5 | the same run |
| output step across an edge | five corners | -0.79 | 0.79 | mV |  | the same run |

The foot buffer runs in both ranges, and at gain 20 it follows vref around its own output, so its output waits at vref for the next change. It draws 55 uA in either range.

### Gain and phase over frequency

Gain in V/V and phase of the output against the source in degrees, from the ac bench (make corner-figures at e8c2c4b for gain 20 and at 19c1c71 for gain 80). The phase at 10 kHz leads because of the servo's high-pass corner.

| range | frequency | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 20 | 10 kHz | 19.858, 6.8 | 19.823, 5.6 | 19.861, 5.2 | 19.728, 8.9 | 19.773, 8.3 |
| 20 | 100 kHz | 20.005, -2.0 | 19.920, -2.4 | 19.947, -2.6 | 19.973, -1.5 | 19.990, -1.8 |
| 20 | 500 kHz | 19.811, -13.3 | 19.590, -14.7 | 19.642, -15.3 | 19.857, -11.7 | 19.866, -12.9 |
| 20 | 1 MHz | 19.374, -26.4 | 18.811, -28.7 | 18.949, -30.1 | 19.618, -23.4 | 19.638, -25.8 |
| 80 | 10 kHz | 79.575, 6.7 | 79.538, 5.5 | 79.643, 5.1 | 78.936, 8.8 | 79.058, 8.2 |
| 80 | 100 kHz | 80.124, -2.6 | 79.875, -3.2 | 79.938, -3.3 | 79.883, -2.0 | 79.891, -2.3 |
| 80 | 500 kHz | 79.052, -16.4 | 78.070, -18.3 | 78.300, -18.8 | 79.244, -14.2 | 79.278, -15.3 |
| 80 | 1 MHz | 76.484, -32.3 | 73.663, -35.7 | 74.361, -36.8 | 77.839, -28.3 | 78.054, -30.5 |

## Limits of use

- The input noise rises below the band, to 36 to 38 nV/rtHz at 10 kHz and 109 to 116 nV/rtHz at 1 kHz (make curves at fceab90), so the lower band edge carries the most noise.
- CMRR falls 20 dB a decade above 100 kHz, to 77.7 dB at 1 MHz at the worst corner without mismatch. Over 300 mismatch samples a corner, with the larger electrode on either input, the worst is 72.7 dB at 100 kHz (ss_cold) and 67.6 dB at 1 MHz (ff_cold), 2.6 dB above the project's 65 dB there (design notes, runs on the redrawn core at 633c122). The servo and the output stage have changed since, and their 30-sample CMRR figures in CI are the same to 0.01 dB, but the 300-sample runs were not repeated.
- The output offset from vref reaches 3.06 mV in 300 mismatch samples at tt, with an rms of 1.35 mV (7055b10). The servo OTA's own offset sets it, through the match of its input pair, tails, fold sinks and output sources. The stage that samples out must tolerate an offset of that order.
- The high-pass corner moves from 0.96 to 1.60 kHz over the corners (the model's small-signal corner, make model-records at f18f4f1), and a 200 mVpp output doesn't move it. The carrier bench reads 0.78 to 1.30 kHz, with 24 to 28 dB of 50 Hz rejection (CI run of 7055b10). The carrier bench reads the corner low, because its baseline is taken while the output still settles from the carrier's start. Its 50 Hz rejection is a lower bound.
- At gain 80 the output range was judged at 400 mVpp only (THD at most -67.7 dBc at the five corners, CI run of 98b8c9a, and -70.8 dBc at the sf and fs crossings). `make output-range` now sweeps gain 80 as well, into doc/output_range_gain80.md, but that sweep has not been run on these cells.
- Only the input core, which holds R1 and R2, is drawn. The other blocks are simulated from their schematics, so their parasitics are estimates.

## Area

The input core is drawn, and its layout measures 305.4 x 400.0 um (0.122 mm²), R2 included. The other cells are still schematics, so their area is estimated in doc/area.md (`make area`, at f18f4f1) from the sum of their device areas, with a layout factor of 2 on MOS and resistor area and 1.2 on MIM area.

| cell | area (um²) | netlist |
|---|---|---|
| input_core | 122150 | extracted (layout bounding box) |
| servo | 28760 | schematic estimate |
| gm_out | 24696 | schematic estimate |
| comp_a | 19440 | schematic estimate |
| amp_b | 4834 | schematic estimate |
| bias | 1097 | schematic estimate |
| total | 200976 (0.201 mm²) | |

Note that the drawn core is 8.8 times its own device area, because it has a guard ring around every device, dummies and common-centroid arrays. The factor of 2 is therefore likely low for the other cells once they are drawn in the same way. With the core's own ratio on their MOS and resistor area, the total would be 0.351 mm², above the 0.25 mm² aim. The output pair of 8800 um and its 6400 um cascodes account for most of the rise from 0.314 mm².

## Plots

![Gain and phase against frequency, model and transistors](model_gain.png)

Gain and phase from 1 Hz to 100 MHz at the five corners and gain 20, the model as lines and the transistors as dots, drawn by model/records.py from make model-records at 7ca64c3 (extracted core). Above about 2 MHz the model leaves out the input capacitance and the poles past the fitted range of its loops. Its fit of loop B meets the transistors within 0.4 to 0.9% up to 1 MHz, and its upper -3 dB corner reads 3.4 to 6.8 MHz against the transistors' 3.1 to 5.9 MHz (doc/model.md). The gain at 100 kHz agrees within 0.003 dB at gain 20 and within 0.006 dB at gain 80.

![Differential gain against frequency at the five corners](gain.png)

Gain at the five corners, drawn by scripts/plot_gain.py from the ac bench of the CI run of 7055b10 (extracted core).

![CMRR against frequency at the five corners](cmrr.png)

CMRR, drawn by scripts/plot_curves.py from make curves at fceab90 (extracted core).

![Input-referred PSRR against frequency at the five corners](psrr.png)

Input-referred PSRR with ripple on vdd and vref returned to vss, drawn by scripts/plot_curves.py from make curves at fceab90 (extracted core).

![Input-referred noise density at the five corners](noise.png)

Input-referred noise density, drawn by scripts/plot_curves.py from make curves at fceab90 (extracted core).

![Output spectrum with the counter running](long_spectrum.png)

Output spectrum over 640 us at tt with the counter running, drawn by scripts/plot_spectrum.py from make long-spectrum at b7d3fff (extracted core). The rise below 80 kHz is the servo settling from the start of the run.

![Input core layout](input_core_layout.png)

Layout of the input core, drawn by scripts/layout_png.py (`make layout-png`) from the GDS that scripts/draw_core.py writes at a51dea0.
