Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was a concrete failing case.
DR1 to DR10 come from the first review, SR1 from a second reading of the plan,
and the findings on the first cut follow in their own table.
The table keeps the case, its severity, what we did about it and the test or
run that covers it now. A covering run that is not built yet is named as such
and stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - A 60 ohm micromixer input gives the LNA a voltage gain of 1.3, forcing
       R_f near 120 ohm and an LNA noise figure of 5.1 to 5.6 dB at tt.
     - high
     - The micromixer runs at 0.25 mA a branch (about 120 ohm input), the LNA
       gain into it is near 3 and R_f near 200 ohm. The LNA load is a
       current-reuse pfet (high AC, low DC resistance).
     - ``lna_noise`` (row ``lna_noise_figure``) at every corner. The noise
       budget with each contributor from .noise is in the design notes.
   * - DR2
     - L_g sized to resonate the gate capacitance (8.6 nH, 16 ohm loss) gives
       S11 near -3 dB at 2.5 GHz.
     - high
     - L_g only cancels the gate-node reactance at the top of the band, near
       1 nH. Its series resistance is in the noise budget.
     - ``lna_ac`` (row ``s11``) at every corner.
   * - DR3
     - Body effect puts VB_CG and VB_SW above VDD at slow_cold, and the I*R
       drops peak hot with low R.
     - high
     - Q1, Q4, the quad and their replicas have the body tied to the source
       in isolated p-wells. Headroom is budgeted at slow_cold and slow_hot.
     - ``chain`` prints the least Vds of Q1, Q4, the switches and the tails
       at every corner. With the folded core (DR15) Q1 keeps 0.41 V or more
       at every corner. The crossing runs of every block are in
       doc/crossings.md.
   * - DR4
     - With the LO at rest both switches carry half the current, the common
       source dips and Q1 enters triode in the AC and noise benches.
     - high
     - VB_SW comes from a replica of the crossing state (each switch at half
       current, Q1 keeping about 0.1 V).
     - ``chain`` and ``lo_drive`` print the least Vds of Q1 at both LO
       levels. ``lna_ac`` and ``lna_noise`` state their LO condition (at rest,
       buffer biased).
   * - DR5
     - Q3's drain sits above Q2's, so the branch DC currents differ by 7 to
       15 % and the LO line is only 24 to 30 dB under the IF line.
     - high
     - Q4, a copy of Q1 on VB_CG, cascodes Q3.
     - Rows ``if_clean_typical`` and ``if_clean``. ``chain`` prints the LO
       line (``lo_line_dbc``).
   * - DR6
     - An IF pole allowed at 145 MHz leaves the f_RF + f_LO line only 30 dB
       down.
     - medium
     - The IF pole is set to 55 to 70 MHz at tt by C_IF.
     - Row ``if_clean`` at every corner. ``chain`` prints the sum line
       (``sum_line_dbc``).
   * - DR7
     - The LNA loop gain never reaches -180 degrees and crosses unity twice,
       so a first-crossing margin can read the wrong crossing and the gain
       margin is undefined.
     - high
     - PM is the least margin over every unity crossing, with the phase
       wrapped. GM is the least over every 180 degree crossing, or the bound
       at 30 GHz, printed as a bound. The sweep starts at 1 kHz.
     - ``lna_loop`` (rows ``lna_phase_margin``, ``lna_gain_margin``). Unit
       tests of the margin code on loops with a known margin, with no
       crossover and with two unity crossings in both orders. Note that a
       wrapped phase reads a positive PM for a loop already past -180
       degrees at crossover. The gain margin row catches that case, and the
       measurement code prints a note.
   * - DR8
     - The Friis cascade assumed 12 dB of LNA gain where the power gain into
       the micromixer is near 1.6 dB.
     - medium
     - From ``signoff run signoff/copmix.toml`` with the extracted core:
       the cascade uses the LNA's available gain (10.9 dB at tt) and the
       mixer's noise for the LNA's output impedance, the mixer term a .noise
       estimate, with the switches' noise weighted by their time-averaged
       transconductance. It reads 6.74 dB at tt against 5.5 dB (10.50 dB
       with the switches at rest), so the stretch row is unmet and stands on
       the pending list.
     - ``cascade_noise`` (stretch row ``cascade_noise_figure``) and unit
       tests of the Friis and available-gain code.
   * - DR9
     - A signed imbalance lets a mean of -0.6 dB with sigma 0.2 dB pass while
       samples reach -1.2 dB.
     - medium
     - ``chain`` prints the magnitude of 20 log(IF+/IF-).
     - Unit tests with IF+ larger and with IF- larger.
   * - DR10
     - A micromixer bias cut to a quarter raises the fitted IIP3, so that
       planned model fault would not trip.
     - medium
     - Each fault is run once on its patched copy before its entry names a
       row. R_IF entered 50 % high was tried on a patched clone with
       ``signoff sim signoff/copmix.toml model`` at the four corners and
       tripped no model row (IIP3 -12.8 dBm, intercept gap 0.38 dB at
       worst). The model fault is
       the tail-bias segments entered a tenth as long, which lets the
       envelope back into the tails (gap 1.03 to 1.71 dB).
     - The ``[[fault]]`` entry ``tail_bias_short`` (row ``iip3_gap``), with
       its trial in the design notes.
   * - SR1
     - The reference voltage of the conversion gain was not stated. Dividing
       the IF by the voltage at RF_IN instead of the voltage at a matched
       input reads 4.4 dB high with a 21.5 ohm input that still passes S11.
     - high
     - Every bench (and later the model) divides the differential IF
       amplitude by half the open-circuit source voltage, 3.162 mV peak at
       -40 dBm.
     - The ``cg_db`` definition in the measurement code and its unit test
       with a known gain.

Review of the first cut
-----------------------

The first cut was read and run at its landing, and revision 3 of the plan
was read once more against it. DR11 to DR15 come from the first reading,
R3-1 to R3-3 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR11
     - Two tones at 2.450 and 2.455 GHz, -30 dBm each, gave a receiver
       IIP3 of -17.3 dBm at tt on the transistors, under the -15 dBm
       limit. The single-tone sweep hides it, because the third-order
       term is almost wholly AM to PM.
     - high
     - The switch pairs no longer carry the class AB stage's current.
       Q1 and Q4 drive their own drain loads and reach SA and SB through
       coupling capacitors, and each pair runs on a class A tail that
       copies Q2. Capacitors on SA and SB lower the quad's phase slope.
       The diagnosis and every attempt are in the design notes.
     - The transistor two-tone inside the bench ``model`` and its own row
       ``iip3_transistors`` (min -15 dBm) at every corner. Unit tests of the intercept code on a synthetic
       two-tone with a set intercept, a doubled third-order line, a
       doubled drive, third-order lines placed where the tones belong, and
       a truncated or missing output.
   * - DR12
     - With a 50 ohm source the LNA loop gain stays under unity at
       fast_cold, so the phase margin read 180 degrees and said nothing.
     - medium
     - ``lna_loop`` runs the loop with the 50 ohm source and with the input
       open, and prints the least margins of the two under the same
       names.
     - Rows ``lna_phase_margin`` and ``lna_gain_margin`` at every corner.
       Unit tests of the least-margin code with either state the worse.
   * - DR13
     - signoff runs ngspice with its model parameter check off, and a
       start-up device sat in a bin that BSIM4 rejects at ss without a
       word.
     - medium
     - The gap is a 'tool:' row of the pending list. ``make modcheck``
       reruns the ``lna_ac`` deck of every corner with the check on, and
       fails unless that deck holds the extracted mixer core.
     - ``make modcheck`` in ``make test``. The pending row
       ``model_parameter_check``.
   * - DR14
     - M_LNA's gate resistance was left out of the schematic LNA, about
       0.5 dB of noise figure.
     - medium
     - An estimated 3 ohm resistor sits at M_LNA's gate, with its estimate
       beside it (74 fingers contacted at both ends).
     - ``lna_noise`` (row ``lna_noise_figure``) at every corner, with its
       share printed.
   * - DR15
     - At slow_cold Q1 kept 0.06 V at rest and dipped to 0.057 V at
       0.4 GHz, in triode.
     - medium
     - Q1's drain no longer sits on the switches' common source, so its
       drain-source voltage is set by its own load: 0.51 V at slow_cold and
       2.45 GHz, 0.40 V at the least (slow_hot, 0.4 GHz). ``chain`` still
       prints the least Vds of Q1, Q4, the switches and the tails.
     - ``chain`` at every corner and frequency, rows ``conversion_gain``,
       ``if_clean``, ``if_imbalance`` and ``iip3_transistors`` at
       slow_cold, and the crossing runs in doc/crossings.md.
   * - R3-1
     - At slow_cold the stack was about 0.1 V short for Q1, so any cure
       that needed a higher VB_CG or VB_SW would fail there.
     - high
     - The cure needs neither. The folded core takes Q1 off the switch
       stack, which finds the missing headroom in the stack itself.
     - ``two_tone``, ``chain`` (conversion gain, IF cleanliness, IF
       balance) at slow_cold, and the crossing runs.
   * - R3-2
     - A cut of the LNA's gain into the mixer large enough for -12 dBm
       would take the noise figure over 5 dB.
     - high
     - Cures on the quadrature term came first. A 101 ohm cut met -14 dBm
       but gave 5.16 dB of noise figure at the fast, hot, low-supply,
       low-R crossing, so it was taken out again. Noise is budgeted at
       0.4 GHz.
     - ``two_tone`` and ``lna_noise`` at every corner, and ``lna_noise`` at
       the crossings.
   * - R3-3
     - A magnitude-only cubic fitted to the single-tone sweep would report
       an IIP3 near -9 dBm and pass the model's row while the circuit
       fails.
     - high
     - The model fits the IF's gain and phase together, with a quadrature
       term, and its bench prints the transistor two-tone beside its own.
       With the first folded core the gap was 2.2 to 3.0 dB, because the
       transistors' lines carried memory at the 5 MHz beat. Smaller coupling
       capacitors and a slower tail bias removed it (design notes, Memory
       at the beat), and the gap is now under 0.3 dB (``signoff run
       signoff/copmix.toml``, model against the extracted core).
     - The bench ``model`` and its row ``iip3_gap`` (max 1 dB) at every
       corner, the fault ``tail_bias_short``, and unit tests of the fit.
   * - R4-1
     - model_agreement could not fail: the model's mixer gain was calibrated on the chain's own -50 dBm run.
     - high
     - Every mixer parameter now comes from runs of the mixer core alone with the bias block (transconductance and IF admittance with the gates driven at the LO buffer's amplitude, v_switch from a pair's DC sweep, the LO buffer's tanh from its transients). The bench also checks the gain at a 200 mVpp LO, where an error in v_switch or lo_gain shows.
     - The bench ``model``, row ``model_agreement`` and own row ``model_weak_lo_agreement`` (200 mVpp LO) at every corner. The 2x trial (design notes, The model) moved cg_error_db by more than 1 dB only at a 200 mVpp LO and at three corners, so it stays on the pending list (``model_lo_sensitivity``).
   * - R4-2
     - Gate fingers of 10 um contacted at one end gave gm R_g up to 0.81.
     - high
     - All core fingers are 4 um and contacted at both ends. gm R_g is 0.087 at most (switches), with the estimate beside each device.
     - The table in the design notes; ``cascade_noise`` at tt.
   * - R4-3
     - The bias copy held Q1c at 0.1 V, so the branch ran 1.21 to 2.07 times the copy.
     - medium
     - The copy runs on four R_D segments in series with a servo on VB_CG.
     - Bench ``bias_copy``, own row ``bias_copy_ratio`` (0.85 to 1.15) at every corner; 0.950 to 1.055 on the extracted core. S11 at fast_cold -10.49 dB.
   * - R4-4
     - The tails carried 8.6 of the mixer's F - 1.
     - medium
     - Tails of 20/2 in strong inversion, biased by a replica inside the core; gm cut 3.7 to 5.4 times, channel noise about four times.
     - ``cascade_noise`` at tt; ``iip3_transistors`` and the least tail Vds printed by ``chain`` at every corner.
   * - R4-5
     - drain_p coupled 4.34 fF to GP and 1.45 fF to GN; LO line at the IF -42.4 dBc.
     - medium
     - LO trunks mirrored about the axis, IF trunks on the axis, IF buses crossing over between the pairs. Couplings now equal within 0.6 %; LO line -74.4 dBc at tt.
     - ``lo_line_dbc`` printed by ``chain``; tests/test_layout.py in CI.
   * - R4-6
     - The model parameter check could be turned on, so its 'tool:' row was not true.
     - medium
     - ``unset ng_nomodcheck`` in every configuration; the row and ``make modcheck`` removed.
     - Every signoff run.
   * - R4-7
     - At 0.4 GHz the f_RF + f_LO line stood only 25 dB under the IF line at tt.
     - medium
     - R_s of 1.1 kohm puts a second pole near 140 MHz. The 20 MHz gain moved 0.13 to 0.21 dB (schematic), 0.01 dB over the 0.2 dB aim at fast_cold.
     - Own row ``if_clean_band`` at 0.4 and 0.9 GHz at every corner; 30.52 dB at worst (slow_cold, extracted).
   * - R4-8
     - Magic undercounts the p-well to deep n-well junction, so extracted figures are optimistic.
     - medium
     - A 'tool:' row in the pending list; ``make well-standin`` adds the difference on IN, MB, SA and SB.
     - The stand-in run at every corner, recorded in the design notes (CG 0.5 to 0.9 dB lower, every row still met).
   * - R4-9
     - device_voltage_lo quoted old schematic figures.
     - low
     - Restated on the extracted core: quad gates 1.935 V steady at fast_cold with 1.2 Vpp, switch Vgs 0.85 V at most. Closed.
     - The lo_drive run at fast_cold, recorded in the design notes.
   * - R4-10
     - The model's intercept is 2.28 dB optimistic at 0.4 GHz and nothing said where it holds.
     - medium
     - The records generator and the datasheet compute and state the RF range over which the model's intercept holds to 1 dB.
     - doc/model_records.md and the datasheet.
   * - R4-11
     - The switch-noise weight is quasi-static and leaves out the capacitance on SA and SB.
     - medium
     - The weighted figure is named a lower bound in the bench's note and the datasheet's method, with the at-rest figure as the upper bound.
     - ``cascade_noise`` at tt.
   * - R4-12
     - README gaps for a new user.
     - low
     - PATH for hand runs, what ``make chain`` does and leaves, the gain margin as a bound, the power row's source.
     - Read at the next review.
   * - R4-13
     - The design notes mixed history with the present design.
     - low
     - Notes cut to the present design, failures kept as short notes with cause and fix.
     - Read at the next review.
   * - R4-14
     - No IF polarity test; tone_bin's check was relative.
     - low
     - Both added; the whole-period check is absolute in bins (0.01 bin).
     - Unit tests in tests/test_spectrum.py.
   * - R4-15
     - The notes did not say what is drawn; the tail-bias capacitor sat on one side.
     - low
     - The notes describe the drawing; the capacitor is two mirrored halves.
     - tests/test_layout.py; area 25784 um².
   * - R4-16
     - The model had no compression point.
     - medium
     - A limit after the cubic, fitted to the transistors' single tone up to -10 dBm; the cubic's window unchanged.
     - The bench ``model`` prints both P1dB figures; own row ``p1db_gap`` (1 dB) at every corner. The P1dB is that of a 250 ns run (pending item ``p1db_settling``; settled record by ``make p1db-settled``).
   * - R5-13
     - IIP3 read at -30 dBm a tone, where the third-order lines bend; at -42 dBm it was -16.6 dBm at fast_cold.
     - high
     - Input branches 1.64 times denser, tails held; read at -42 dBm.
     - ``iip3_transistors``, ``iip3_gap``, ``make cold-ends``.
