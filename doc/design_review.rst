Design review
=============

The plan of TIARA-BIOZ was reviewed by reading before design work started, and a second reading added cases C1 to C4. The table keeps each failing case, its severity, what was done and what shows it now. Rows R1 to R8 were fixed in the plan itself. C1 to C4 were checked here by the shortest simulation that would show them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 26 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Loop A had too little DC gain. With plain diode loads in A and a short input pair, d2 stayed near 15 to 30 kOhm, so the gain came out 2 to 8% low at every corner.
     - Blocks the gain rows
     - Bootstrapped drain cascodes and a long NMOS mirror. The first cut showed that this alone leaves d2 near 37 kOhm (design notes), so A's loads were cross-coupled and a drain-following replica current was added.
     - stab_a (dc_gain_db), gain_100k, gain_100k_mismatch, function rows
   * - R2
     - The CMRR budget referred Mi's output conductance through R1/2. Under common mode the drains are held and Vsg moves, so the term is Vcm·Δ(gds/gm), 3.6 times stronger.
     - Costs most of the CMRR margin
     - The bootstrapped cascode holds Mi's source-drain voltage under common mode.
     - cmrr_100k, cmrr_100k_mismatch
   * - R3
     - The tail area from the copy budget put 7 to 11 pF on each master, and at 30 to 45 uA the master pole fell inside loop A's crossover.
     - Blocks loop A's phase margin
     - Tails of five 112/1 um units in moderate inversion, masters at 60 uA, crossover near 5 MHz.
     - loop_a_phase_margin, bandwidth
   * - R4
     - A lossy integrator sets a floor on the 50 Hz gain. An OTA gain of 32 dB gave 19.2 dB of rejection.
     - Blocks line rejection
     - The integrator OTA is cascoded for at least 46 dB at every corner.
     - line_rejection, stab_servo (dc_gain_db)
   * - R5
     - Narrow res_high_po units put the 3-sigma R2/R1 mismatch at 1.2 to 2.8% because of their heads.
     - Blocks the mismatch gain row
     - One res_high_po_5p73 unit of 16.3 um, R1 as two series groups of eight, R2 as five in series.
     - gain_100k_mismatch
   * - R6
     - The main transient's time was a guess, and could pass the 30-minute default.
     - Costs the CI aim
     - 60 us from the operating point, gain from the last four periods, the bench's own time limit, runs timed at tt and ss_cold.
     - function rows, the times in the README
   * - R7
     - A start-up device on d1 was planned for a state that can't occur, since A's tail comes from the bias block.
     - Cosmetic
     - No start-up device.
     - startup
   * - R8
     - A tail without a cascode has 7.3 uS at ss_cold, so R2/(2 ro) alone is 1.8%.
     - Blocks the gain rows at ss_cold
     - Cascoded tails.
     - gain_100k at ss_cold
   * - C1
     - At fast PMOS and 70 C the input cascodes had 30 to 40 mV across them with the input at 0.445 V, and the output cascodes likewise at 0.4 V out. The plan's headroom table counted only one saturation voltage.
     - Blocks gain and CMRR at the hot fast corners
     - The replica sets about 0.2 V across Mi and Mo (8/0.18 um), and the NMOS loads are 1280/2 um for a lower Vgs. The least cascode voltage is now 117 mV at fs, 70 C, 1.7 V (crossing run, outside CI) and 146 mV at ff_hot.
     - input_cascode_headroom, output_cascode_headroom
   * - C2
     - The correction pair was sized for 25 uA, or 3 mV of input offset, and no bench applied an electrode offset. With 10 mV between the electrodes the servo rails and 50 Hz passes at full gain.
     - Blocks line rejection in use
     - The amplifier takes 10 mV of electrode offset, a range set by this design (the specification names none), plus its own 3-sigma offset. The correction pair has a 160 uA tail and steers up to 110 uA.
     - gain_electrode_offset, line_rejection_electrode_offset, startup_electrode_offset
   * - C3
     - A plain weak-inversion pair in the servo OTA follows tanh, so with 200 mVpp of output its transconductance and the high-pass corner halve, and 50 Hz rejection drops by 6 dB. The ac bench can't see it.
     - Blocks line rejection in use
     - The OTA input pair is degenerated to stay linear over the output swing.
     - line_rejection_carrier
   * - C4
     - Wiring in series with the 250 Ohm R1 is not in the gain budget, and capacitance-only extraction would not show it.
     - Blocks the gain rows after layout
     - Not built yet. The drawn core must use wide metal at R1, route R2's units with scaled matching wiring, and extract the R1 and source nets with resistance for the gain rows.
     - signoff/pending (drawn core)
