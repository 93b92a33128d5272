# TIARA-BIOZ

TIARA-BIOZ is the voltage-sense instrumentation amplifier of a wearable bioimpedance (EIT) chip in SKY130. It reads two skin electrodes from 10 kHz to 1 MHz with a gain of 20 and drives a 2 pF sampling capacitor with a single-ended output about a 0.5 V reference. It uses indirect current feedback, so its common-mode rejection comes from matched transconductors rather than from matched resistor dividers, and a Gm-C servo rejects electrode offset and 50 Hz line pickup.

## Block diagram

```
 inp ──► gm_in (Mi1/Mi2, R1 = 250 Ohm) ──d1,d2──► amp_a ──► tails I1..I4
 inn ──►      ▲                                             │      │
              └──────────── I1, I2 ◄────────────────────────┘      │ I3, I4
                                                                    ▼
 vref ─────────────────────────► gm_out (Mo1/Mo2, R2 = 5 kOhm) ──e1,e2──► amp_b ──► out
                                        ▲ fb                       ▲                 │
                                        └──────────────────────────┼─────────────────┤
                                                                   └── servo ◄───────┘
 ibias ──► bias ──► nbias (every block)
```

Amplifier A balances the currents of the input pair, so the input difference appears across R1 and the tails I1/I2 differ by 2·Vin/R1. The matched tails I3/I4 carry the same difference into the output transconductor, and amplifier B drives the output until Mo1 and Mo2 balance. The gain is therefore R2/R1 = 20, set by a ratio of identical resistor units. The servo integrates the output against the reference and steers a correction current into e1/e2, which sets a high-pass corner near 1 kHz.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | electrodes, common mode 0.5 V |
| vref | input | 0.5 V output reference |
| ibias | input | 10 uA bias current, sunk by the amplifier |
| out | output | single-ended output, 0.5 V +/- 0.2 V, 2 pF load |
| vdd, vss | supply | 1.7 V to 1.9 V |

## Results

RESULTS_TABLE

## Using the project

The sign-off tool `signoff` is needed. It is installed on the project's machines, and only its last line, SIGNOFF PASS, is a sign-off. Every other verdict, SIGNOFF OPEN among them, means that items are still open, and those stand in signoff/pending.

On a fresh machine, these two commands do the set-up and run the checks:

| command | what it does |
|---|---|
| `make main-tt` | builds the counter netlist and runs the whole circuit with the counter at tt |
| `make test` | builds everything and runs the project's tests |

`make sim BENCH=ac CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off as CI does (`bash .ci/run`).

TIMING

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reasons for the sizes beside the devices |
| benches/ | ngspice decks, the shared fixture (electrodes, supply grid, load) and the spectrum measurement |
| logic/ | the counter that shares the supply, and its Yosys script |
| scripts/ | the writer of the counter's SPICE netlist |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurements and scripts, with self-made inputs in tests/cases/ |
| doc/ | design notes and the design review |
