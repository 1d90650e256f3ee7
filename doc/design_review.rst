Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was a concrete failing case.
DR1 to DR10 come from the first review, SR1 from a second reading of the plan.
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
     - ``chain`` prints the least Vds of Q1, Q4 and the switches at every
       corner. At slow_cold VB_SW still sits 60 mV under the crossing state,
       so Q1 keeps 0.06 V at rest. That is listed as pending. The crossing
       runs are done for ``bias_startup`` only.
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
     - The cascade will use the LNA's available gain into R_mix and the mixer
       noise for the LNA's output impedance.
     - ``cascade_noise`` (stretch row ``cascade_noise_figure``), not built
       yet and on the pending list.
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
       row. The model fault is a slip that costs linearity first (R_IF
       entered 50 % high).
     - The ``[[fault]]`` entries, not planted yet and on the pending list.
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
