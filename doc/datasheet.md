# TIARA-BIOZ datasheet

TIARA-BIOZ is the voltage-sense instrumentation amplifier of a wearable bioimpedance (EIT) chip in SKY130. You connect it to two skin electrodes, and it amplifies their difference by 20 from 10 kHz to 1 MHz into a 2 pF sampling capacitor, single-ended about a 0.5 V reference. It uses indirect current feedback, so its common-mode rejection rests on matched transconductors and not on matched resistor dividers. A Gm-C servo holds the output at the reference and rejects electrode offset and 50 Hz line pickup with a high-pass corner near 1 kHz. The amplifier has no trim, so every figure below is untrimmed.

## Block diagram

```
 inp ──► input core: Mi1/Mi2, R1 = 250 Ohm ──d1,d2──► amplifier A ──► tails I1..I4
 inn ──►      ▲                                                      │      │
              └──────────────── I1, I2 ◄─────────────────────────────┘      │ I3, I4, R2 = 5 kOhm
                                                                             ▼
 vref ─────────────────────────► gm_out (Mo1/Mo2) ──e1,e2──► amp_b ──► out
                                        ▲ fb                  ▲                 │
                                        └─────────────────────┼─────────────────┤
                                                              └── servo ◄───────┘
 ibias ──► bias ──► nbias (every block)
```

Amplifier A steers the tails until the input pair carries equal currents, which places the input difference across R1. The matched tails I3 and I4 copy that current difference into the output transconductor, and amplifier B drives the output until Mo1 and Mo2 balance. The gain is therefore R2/R1, a ratio of identical resistor units. The servo integrates the output against vref and steers a correction current into e1 and e2.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes |
| vref | input | output reference, 0.5 V |
| ibias | input | bias current, 10 uA into the pin |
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
| output, THD at most -60 dBc at 100 kHz | 0.39 | 0.5 | 0.61 | V |

The testbenches model each electrode as 1 kOhm in series with 51 kOhm parallel 47 nF, with the second electrode exactly 10% higher in impedance. The supply reaches the amplifier and a 10 MHz sky130_fd_sc_hd counter through a shared resistive grid. You must provide vref and ibias yourself, because the amplifier contains no reference.

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (ss, 1.7 V, 0 and 70 C, passives high) and ff_cold and ff_hot (ff, 1.9 V, 0 and 70 C, passives low). Min and max are taken over the five corners, and typical is tt. Where a row is marked as a mismatch run, its figure is the worst of 30 fixed-seed samples at each of its corners. The limits are the specification's, and the project's own for the gain spread, the headroom, the overload recovery, the rejection with a 100 kHz output and the rows with electrode offset. The 0.1% for the counter line is a design aim that no row judges.

Every figure comes from the whole amplifier with the input core simulated from its extracted layout and the other blocks from their schematics with estimated wire loads. The table tags these "extracted core". signoff prints "schematic" for such runs in its own output, because not every block is extracted. The run column names where each figure was made:

- CI run of e6422c0: the project's `bash .ci/run`, whose figures are in the README.
- make corner-figures at dd96608: doc/corner_figures.md, nominal runs at the five corners.
- make curves at 273e9da: doc/curves.md, sweeps from 10 Hz to 100 MHz at the five corners.
- make model-records at 9d25156: doc/model.md, the model fitted to block simulations at the five corners.
- make output-range at 633c122: doc/output_range.md, THD of the thd bench from 200 to 800 mVpp at the five corners.

| parameter | conditions | min | typ | max | unit | limit | netlist | run |
|---|---|---|---|---|---|---|---|---|
| gain | 100 kHz | 19.93 | 20.03 | 20.06 | V/V | 19.6 to 20.4 | extracted core | make corner-figures at dd96608 |
| gain, mismatch run | 100 kHz | 19.80 | | 20.28 | V/V | 19.6 to 20.4 | extracted core | CI run of e6422c0 |
| gain | 10 kHz | 19.89 | 19.98 | 19.98 | V/V | | extracted core | make corner-figures at dd96608 |
| gain | 100 kHz, ±10 mV electrode offset | 19.90 | 20.02, 20.04 | 20.06 | V/V | 19.6 to 20.4 | extracted core | make corner-figures at dd96608 |
| gain spread | common mode 0.45 and 0.55 V, ±10 mV electrode offset | | | 0.29 | % | at most 0.5 | extracted core | CI run of e6422c0 |
| gain with the counter running | 100 kHz transient, both 50 Hz peaks | 19.91 | 20.03 | 20.07 | V/V | 19.6 to 20.4 | extracted core | CI run of e6422c0 |
| upper -3 dB bandwidth | relative to the gain at 100 kHz | 4.66 | 6.31 | 7.02 | MHz | at least 1.5 | extracted core | make corner-figures at dd96608 |
| 50 Hz rejection | gain at 10 kHz over gain at 50 Hz | 26.0 | 28.0 | 30.2 | dB | at least 20 | extracted core | make corner-figures at dd96608 |
| 50 Hz rejection | ±10 mV electrode offset | 24.1 | 26.7, 27.9 | 29.8 | dB | at least 20 | extracted core | make corner-figures at dd96608 |
| 50 Hz rejection | from the high-pass time constant, 200 mVpp output at 100 kHz | 25.6 | | | dB | at least 20 | extracted core | CI run of e6422c0 |
| high-pass corner | carrier bench | 1.0 | 1.2 | 1.5 | kHz | | extracted core | CI run of e6422c0 |
| gain, model | 10 kHz | 19.89 | 19.99 | 19.99 | V/V | 19.6 to 20.4 | model | make model-records at 9d25156 |
| high-pass corner, model | Gm_s·Gm_i·(R2/2 + 1/gm_Mo)/(2πC) | 0.99 | 1.25 | 1.61 | kHz | | model | make model-records at 9d25156 |
| model against transistors | magnitude of the gain difference at 100 kHz | 0.0003 | 0.0015 | 0.0015 | dB | at most 0.2 | model | make model-records at 9d25156 |
| CMRR | 10 kHz | 106.0 | 107.7 | 110.6 | dB | | extracted core | make curves at 273e9da |
| CMRR | 100 kHz | 86.0 | 87.7 | 90.6 | dB | at least 65 | extracted core | make corner-figures at dd96608 |
| CMRR, mismatch run | 100 kHz | 75.6 | | | dB | at least 65 | extracted core | CI run of e6422c0 |
| CMRR | 1 MHz | 65.8 | 67.7 | 70.6 | dB | | extracted core | make curves at 273e9da |
| PSRR, input-referred | 10 kHz | 93.6 | 94.3 | 96.2 | dB | at least 60 | extracted core | make corner-figures at dd96608 |
| PSRR, input-referred | 1 MHz | 62.1 | 69.2 | 77.8 | dB | at least 35 | extracted core | make corner-figures at dd96608 |
| input noise density | 1 kHz | 143.7 | 164.5 | 197.1 | nV/rtHz | | extracted core | make curves at 273e9da |
| input noise density | 10 kHz | 38.1 | 38.3 | 39.1 | nV/rtHz | | extracted core | make curves at 273e9da |
| input noise density | 100 kHz | 16.0 | 16.7 | 17.7 | nV/rtHz | at most 25 | extracted core | make corner-figures at dd96608 |
| input noise density | 1 MHz | 11.4 | 12.3 | 13.9 | nV/rtHz | | extracted core | make curves at 273e9da |
| input noise, integrated | 10 kHz to 1 MHz | 13.27 | 13.99 | 15.21 | uVrms | | extracted core | make curves at 273e9da |
| supply current | settled, from a transient | 0.991 | 1.029 | 1.066 | mA | at most 1.2 at tt | extracted core | make corner-figures at dd96608 |
| loop A phase margin | | 52.8 | 57.9 | 65.7 | deg | at least 45 | extracted core | make corner-figures at dd96608 |
| loop B phase margin | | 71.3 | 78.4 | 83.1 | deg | at least 45 | extracted core | make corner-figures at dd96608 |
| servo phase margin | | 89.2 | 89.3 | 89.4 | deg | at least 45 | extracted core | make corner-figures at dd96608 |
| start-up | supply ramp from zero until out stays within 10 mV of vref | 0.21 | 0.26 | 0.31 | ms | at most 5 | extracted core | make corner-figures at dd96608 |
| start-up | ±10 mV electrode offset | 0.28 | 0.37, 0.43 | 0.54 | ms | at most 5 | extracted core | make corner-figures at dd96608 |
| THD | 100 kHz, 200 mVpp output | | | -63.5 | dBc | at most -60 (stretch) | extracted core | CI run of e6422c0 |
| output offset from vref | no mismatch | 0.00002 | 0.00005 | 0.00009 | mV | | extracted core | `signoff sim signoff/tiara_bioz.toml offset --samples 0` at the five corners at 3a5a6c0 |
| output offset from vref, mismatch run | tt only, 300 samples (first 30: 3.31 mV) | | 1.02 mean, 0.73 standard deviation | 3.63 | mV | at most 5 (stretch) | extracted core | `signoff sim signoff/tiara_bioz.toml offset --corner tt --samples 300` at 3a5a6c0 |
| overload recovery | 200 mV differential of either sign or 0.3 V common-mode step, 300 us | | | 0.83 | ms | at most 2 | extracted core | CI run of e6422c0 |
| overload recovery, mismatch run | ff_hot only | | | 0.71 | ms | at most 2 | extracted core | CI run of e6422c0 |
| output range | THD at most -60 dBc at 100 kHz, about vref | 0.39 | | 0.61 | V | | extracted core | make output-range at 633c122 |
| output swing at -60 dBc THD | 100 kHz, worst corner ss_cold | 226 | 369 | | mVpp | | extracted core | make output-range at 633c122 |
| output swing at -40 dBc THD | 100 kHz, worst corner ss_cold | 464 | | | mVpp | | extracted core | make output-range at 633c122 |
| THD | 100 kHz, 400 mVpp output | | -58.5 | -44.9 | dBc | at most -60 (project's own), not met | extracted core | make output-range at 633c122 |
| static nonlinearity, model | 0.3 to 0.7 V out, largest deviation from a straight line | 0.06 | 0.16 | 0.94 | mV | | model | make model-records at 9d25156 |
| drain cascode headroom | 200 mVpp output, common mode at its trough | 180 | | | mV | at least 100 | extracted core | CI run of e6422c0 |
| counter line at the output | largest line by a least-squares fit over one counter period, an upper bound | | | 0.0095 | % | at most 0.1 | extracted core | CI run of e6422c0 |
| counter line at the output | largest line in a 640 us Hann-windowed spectrum at tt | | 5.2e-5 | | % | at most 0.1 | extracted core | make long-spectrum at b7d3fff |
| harmonics at the output | 100 kHz, 200 mVpp, 640 us spectrum at tt | | -77.3, -87.3 | | dBc | | extracted core | make long-spectrum at b7d3fff |

Where a typical entry holds two figures, they are for -10 mV and +10 mV of electrode offset. The high-pass corner is 1.0 kHz at both ss corners, 1.2 kHz at tt and 1.5 kHz at both ff corners. Overload recovery is counted from the release of a differential overload and from the first edge of the common-mode step, until the output stays within 10 mV of its own level before the overload. The output range is measured with the thd bench from 200 to 800 mVpp at the five corners (doc/output_range.md). THD reaches -60 dBc at 226 mVpp at ss_cold, 308 mVpp at ff_hot and 353 mVpp at ss_hot, so the linear range is 0.39 to 0.61 V at every corner, and not the 0.3 to 0.7 V of the design. At ss_cold the output tails run out of headroom at the top of the swing, and at ff_hot the output transconductor's replica sinks at the bottom. At tt the servo's own distortion sets THD, -69.8 dBc at 200 mVpp and -58.5 dBc at 400 mVpp. The headroom and counter rows are measured at 200 mVpp (0.4 to 0.6 V). Over 0.3 to 0.7 V, the model composes the DC transfers of the input and output stages, and their largest deviation from a straight line is 0.94 mV at ff_hot (0.23% of the range). That figure is static and leaves out the servo and every dynamic term.

## Limits of use

- The input noise rises below the band, to about 38 nV/rtHz at 10 kHz and 140 to 200 nV/rtHz at 1 kHz, so the lower band edge carries the most noise.
- CMRR falls 20 dB a decade above 100 kHz, to 65.8 dB at 1 MHz at the worst corner without mismatch. Under mismatch, CMRR was measured at 100 kHz only.
- The output offset from vref reaches 3.63 mV in 300 mismatch samples at tt, with an rms of 1.25 mV. The servo OTA's own offset sets it, through the match of its input pair, tails, fold sinks and output sources. The stage that samples out must tolerate an offset of that order.
- The high-pass corner moves from 1.0 to 1.5 kHz over the corners, which sets the 50 Hz rejection at 24 to 30 dB.
- Only the input core, which holds R1 and R2, is drawn. The other blocks are simulated from their schematics, so their parasitics are estimates.

## Area

The input core is drawn, and its layout measures 282.3 x 395.1 um (0.112 mm²). The other cells are still schematics, so their area is estimated in doc/area.md (`make area`) from the sum of their device areas, with a layout factor of 2 on MOS and resistor area and 1.2 on MIM area. scripts/area.py at dd96608 gives the same table.

| cell | area (um²) | netlist |
|---|---|---|
| input_core | 111532 | extracted (layout bounding box) |
| comp_a | 19440 | schematic estimate |
| servo | 19913 | schematic estimate |
| gm_out | 18040 | schematic estimate |
| amp_b | 4301 | schematic estimate |
| bias | 1097 | schematic estimate |
| total | 174323 (0.174 mm²) | |

Note that the drawn core is 8.3 times its own device area, because it has a guard ring around every device, dummies and common-centroid arrays. The factor of 2 is therefore likely low for the other cells once they are drawn in the same way. With the core's own ratio on their MOS and resistor area, the total would be 0.265 mm².

## Plots

![Gain and phase against frequency, model and transistors](model_gain.png)

Gain and phase from 1 Hz to 100 MHz at the five corners, the model as lines and the transistors as dots, drawn by model/records.py from make model-records at 9d25156 (extracted core). Above about 2 MHz the model leaves out the input capacitance and the poles past the fitted range of its loops.

![Differential gain against frequency at the five corners](gain.png)

Gain at the five corners, drawn by scripts/plot_gain.py from the ac bench of the CI run of e6422c0 (extracted core).

![CMRR against frequency at the five corners](cmrr.png)

CMRR, drawn by scripts/plot_curves.py from make curves at 273e9da (extracted core).

![Input-referred PSRR against frequency at the five corners](psrr.png)

Input-referred PSRR, drawn by scripts/plot_curves.py from make curves at 273e9da (extracted core).

![Input-referred noise density at the five corners](noise.png)

Input-referred noise density, drawn by scripts/plot_curves.py from make curves at 273e9da (extracted core).

![Output spectrum with the counter running](long_spectrum.png)

Output spectrum over 640 us at tt with the counter running, drawn by scripts/plot_spectrum.py from make long-spectrum at b7d3fff (extracted core). The rise below 80 kHz is the servo settling from the start of the run.

![Input core layout](input_core_layout.png)

Layout of the input core, drawn by scripts/layout_png.py (`make layout-png`) from the GDS that scripts/draw_core.py writes at a51dea0.
