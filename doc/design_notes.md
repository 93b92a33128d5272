# Design notes

Each entry is a failure met while designing the first cut, with its cause and the fix. Figures name the deck that gave them. Scratch decks that are not in the repository are described by what they held.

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

Fix: every replica sink is a copy of nbias (10 uA). gm_in and gm_out gained an nbias port for it, which the block table of the plan does not have.

## Bias port left open

The first bias cell put the reference diode on nbias and left ibias unconnected, so the operating point failed with a singular matrix at ibias.

Fix: the diode sits on ibias, and nbias is taken through a 50 kOhm, 3.6 pF filter.

## Cascode headroom at fast PMOS and 70 C

With a 4/0.2 um replica and 320/2 um NMOS loads, the half circuit of Mi at fs 70 C with the input at 0.445 V left the cascode 30 to 40 mV (scratch half-circuit deck, replica and load swept).

Cause: at fast PMOS and 70 C, Mi's source-gate voltage falls to about 0.44 V, so only 0.30 V lies between s1 and the 0.58 V mirror node, and the replica asked 0.26 V of it for Mi.

Fix: the replica is 8/0.18 um (about 0.2 V across Mi) and the loads are 1280/2 um (38 to 70 mV lower Vgs). The headroom bench gives the least cascode source-drain voltage over a 200 mVpp output period with the common mode at its trough.

## Counter miscounted on transistors

Driven with a 1 ns clock edge through 50 Ohm, the counter skipped counts in 23 of 135 cycles (scratch deck of the counter alone through the supply grid, tt, 2 ns step). The result changed with the step size, and 0.3 ns edges counted correctly.

Cause: the slow edge at the flip-flops' clock pins races their hold time.

Fix: synthesis drives the clock pins through one sky130_fd_sc_hd__clkbuf_4, as a clock tree would. The counter then counted every cycle through a full wrap (27 us, 2 ns step, and 3 us at 0.5 ns).
