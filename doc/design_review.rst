Design review
=============

The plan was reviewed against the specification before design work started, and a second
reading added four cases. Each finding below is kept with the failing case, its severity, the fix
and the test or run that covers it. Figures are from the schematic (estimated wire loads), run
with ``signoff sim signoff/kokra.toml BENCH --corner CORNER`` unless a row says otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Input pairs in one n-well at vdd. The pairs sit about 1 V apart in common mode, so their
       body factors differ and the level-shifter gain is 2.7 % low.
     - Blocks mean_error at slow, swing_peak and the stretch row.
     - Each input PMOS (M1 to M4 in ``cells/level_shifter.sch``) has its bulk tied to its own
       source. The fold nodes sit at 0.21 V (slow) to 0.28 V (fast).
     - Row shifter_gain_error, ±0.3 % at every corner: 0.034 % typical, 0.063 % slow,
       0.017 % fast. Rectify at slow: 0.11 % at 0.5 V, 20 kHz.
   * - R2
     - Fold-sink and tail mismatch times Rs sets the level-shifter offset, about 11 mV sigma
       with small current sources, so zero_input misses 40 mV.
     - Blocks zero_input.
     - Fold sinks 990 um by 10 um (9900 um2), tails 200 um by 10 um (2000 um2), cascode branch
       10 uA against a 40 uA tail, input devices 400 um2.
     - Row zero_input: 24.5 mV mean plus three sigma over 30 seeds at typical. The make target
       that prints the level-shifter offset alone is not built yet (pending shifter_offset).
   * - R3
     - 10 kohm per side to the common-mode source shunts the body, so 0.65 V at 20 kHz needs
       829 uA, over the 800 uA allowed.
     - Blocks the swing rows by construction.
     - 1 Mohm per side in ``benches/channel_tb.spice``. The drive is computed from amp and the
       body admittance at freq.
     - Rectify at 0.65 V, 20 kHz prints src_peak_ua = 797.2 and sense_peak_v = 0.650 at every
       corner.
   * - R4
     - A break at one op-amp's inverting input measures neither the common-mode nor the
       differential loop.
     - Blocks gain_phase_margin as a true figure.
     - ``benches/gain_loop.sp`` breaks both op-amp outputs at once and injects in phase and in
       anti-phase, by voltage and by current.
     - Row gain_phase_margin: common mode 69.3, differential 89.2 degrees at typical, 64.6 and
       86.6 at fast. One run outside CI broke the p-side output alone (the typical gain_loop
       run folder with the control section changed) and read 83.1 degrees at 10.4 MHz, 14
       degrees above the common-mode loop that it hides.
   * - R5
     - The mean-error budget was one sigma and left out the level-shifter offset, which lands on
       the mean at first order. CI runs the mean-error rows without mismatch.
     - An untrimmed part can miss ±2 % at three sigma.
     - Budget restated at three sigma with the offset line. Ratio strips of about 1500 um2
       (divider units 4.4 um by 338 um, gain-stage units 4 um by 307 um), Rs of about 600 um2.
     - Not built yet: the 30-seed rectify target (pending mismatch_mean_error).
   * - R6
     - Under the constant-gm bias I Rs follows 1/(mu Cox R), so full steering shrinks at the
       slow corner and the large-signal gain drops.
     - Costs margin.
     - Rs 1.7 um by 358 um (about 54 kohm) with 40 uA tails, so I Rs is 2.27 V at typical.
     - Row shifter_full_steering, at least 1.8 V: 2.05 V slow, 2.27 V typical, 2.63 V fast,
       with the tails fed from the bias block.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Failing case
     - Outcome
     - Test or run
   * - 1
     - Hot, slow, low-resistance parts at 3.0 V raise I Rs and every overdrive under the
       constant-gm bias, and could push the level-shifter tails out of saturation.
     - Held. I Rs rises to 2.68 V, not 3.0 V. At a = 1.7 V the tail MT1 has 0.53 V across it
       against a saturation voltage of 0.34 V.
     - One run outside CI at ss, 3.0 V, 70 C, res_bcs and cap_bcs, made from the typical run
       folders with the corner lines changed: shifter_dc gain error 0.106 % at 1.3 V, rectify
       0.65 V at 20 kHz peak 2.603 V and mean error 0.16 %, 0.5 V at 50 kHz mean error 0.17 %.
   * - 2
     - An offset twice the budget gives a three-sigma mean error near 2.8 %, while every CI row
       passes and the zero_input row hides it through clipping.
     - Not built yet. The mismatch target must fail when mean plus or minus three sigma of
       mean_error_pct leaves ±2 %.
     - Pending mismatch_mean_error.
   * - 3
     - An agreement figure taken as model minus transistors passes the max-only row at any
       negative error.
     - Not built yet. agreement_pct is defined as the absolute difference, and is tested with the
       model above and below the transistors.
     - Pending kokra:spec:model_agreement.
   * - 4
     - With a = b the level-shifter output sits on its floor, the second stage has little gain and
       the loop shows a large, false margin.
     - Fixed in the bench. ``scripts/shifter_loop.tcl`` sets a minus b for outputs near 0.1, 1.3
       and 2.6 V, keeps the divider loaded by the real feedback gate and prints the lowest.
     - Row shifter_phase_margin: 78.0 degrees typical (78.2 at 1.3 V), 81.9 slow, 73.2 fast.
