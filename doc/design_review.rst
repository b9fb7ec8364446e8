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
     - The row mean_error_mismatch fails when the mean less or plus three sigma of
       mean_error_pct over 30 seeds leaves ±2 %, at every corner.
     - mean_error_mismatch, release run of 2026-12-23: -0.32 to +0.38 % over the three corners.
   * - 3
     - An agreement figure taken as model minus transistors passes the max-only row at any
       negative error.
     - agreement_pct is the absolute difference of the mean outputs in % of the full-scale
       mean (``fit::agreement``), tested with the model above and below the transistors.
     - ``tests/fit.test`` (agreement-above, agreement-below); model_agreement, release run of
       2026-12-23: 0.014 to 0.039 %.
   * - 4
     - With a = b the level-shifter output sits on its floor, the second stage has little gain and
       the loop shows a large, false margin.
     - Fixed in the bench. ``scripts/shifter_loop.tcl`` sets a minus b for outputs near 0.1, 1.3
       and 2.6 V, keeps the divider loaded by the real feedback gate and prints the lowest.
     - Row shifter_phase_margin: 78.0 degrees typical (78.2 at 1.3 V), 81.9 slow, 73.2 fast.

Findings on the offset cancellation
-----------------------------------

The plan's section on offset cancellation was read once more before it was built (findings A1
to A4). Figures below are from the extracted level shifter in the channel unless a row names the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The cancelled residue was not measured, and a check that the two states' offsets are
       near opposite fails at nominal and on seeds with a small exchanged part.
     - Stretch row at risk.
     - shifter_dc runs each seed in both states and prints half the sum (residue) and half
       the difference (cancelled part). The residue was over budget at first, so the input
       devices and NMOS cascodes were enlarged and the feedback pair is exchanged by its
       devices (``doc/notes/residue.rst``).
     - Row shifter_residue, mean and three sigma within ±1.8 mV over 30 seeds at every corner.
       The split by device group is in ``doc/offset_split.rst`` (schematic, 0.35 mV sigma).
   * - A2
     - One drop rule cannot hold for tail switches into the low source node beside the gate
       at vss.
     - Loads the select lines, no row by itself.
     - A rule per node: 10 mV at ss, 3.0 V, 0 C into the high nodes, saturation allowed on the
       low node. The feedback pair's tails no longer switch at all, since that pair is exchanged
       by its gates and drains.
     - shifter_headroom, once on the schematic (``doc/crossings.rst``): at ss, 3.0 V, 0 C the
       tails keep 0.38 V beyond saturation, the sinks 0.051 V and the loads 0.17 V, and the
       drops are 9.2 mV into s1, 6.5 mV in a sink switch and 4.7 mV in a feedback drain
       switch. At ss, 3.0 V, 70 C with low resistors the margins are 0.34, 0.063 and 0.19 V
       and the drops 17.6, 13.7 and 8.9 mV.
   * - A3
     - The comparator's delay was measured on the mux alone, its edges were not bounded, and a
       tail could lose its path during an edge.
     - comparator_delay could pass while the channel is slower; a glitch at every exchange.
     - The exchange is driven inside the level shifter by make-before-break drivers, so the
       select lines only see the drivers' inputs. The comparator bench loads sel and selb with
       the mux and the level shifter.
     - Row comparator_edge, at most 5 ns at every corner (1.4 to 1.6 ns), beside
       comparator_delay (11.7 to 12.4 ns). ``make edges`` (channel at 100 kHz, typical, schematic):
       the two states overlap for 0.6 to 0.8 ns and never both open. The fold nodes rise
       by up to 0.22 V for a few ns after each edge and the source nodes by up to 0.13 V, and
       every node is back within 10 mV of its course after 100 ns apart from the signal's own
       movement.
   * - A4
     - The CI time budget left out the mismatch runs.
     - The 30-minute aim only.
     - Measured rates, given in the README for 8 cores and estimated for 2.
     - A clean ``.ci/run`` took 11 min 21 s on 8 cores and 82 min of CPU. The charge tolerance
       that the exchange needs (``doc/notes/timestep_ce_p.rst``) doubles each channel run, so
       2 cores would take about 42 min, over the 30-minute aim.

Reading of the changed plan
---------------------------

The built design departs from the plan in three ways (``doc/offset_cancellation.rst``): the
feedback pair is exchanged by its devices, the exchange has its own drivers, and the comparator
takes the gain stage's inputs. One more reading, with the specification and the plan only,
reported these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - B1
     - As first written, the drivers read as an AND that turns a state on late and off early,
       which would leave every source without a path for two inverter delays.
     - Would block every row with the exchange active.
     - The drivers were already make-before-break: the line of state A is the AND of selb and
       its delayed copy, so A turns on when selb falls and off only once the delayed selb has
       risen. The text now says which line drives what, and the gate switches of the feedback
       pair take the other state's line.
     - ``make edges``: overlap 0.6 to 0.8 ns, no interval with both states open.
   * - B2
     - If only the signal pair were enlarged, the two pairs' Gm would differ by about 2 %.
     - Would block the mean-error rows.
     - All four input devices are 800 um by 2 um (800 um by 4 um since the small-signal changes
       below).
     - Row shifter_gain_error at every corner; level_shifter.toml's own row on the extracted
       cell.
   * - B3
     - With the comparator on inp and inn, its own offset counts twice against the gain
       stage's output and the gain stage's offset is no longer seen, so at small signals the
       swap moves by microseconds.
     - Costs margin on small signals with mismatch. No row runs mismatch there.
     - Accepted. On outp and outn the comparator chatters through the mux, and 3 of 30 seeds
       stopped at 5 % of full scale. A comparator with a smaller offset would win part of the
       loss back.
     - Rectify at 25 mV peak, 20 kHz, 30 seeds, typical, schematic: mean error -0.51 % of the
       reading with 2.52 % sigma (0.13 % of the full-scale mean). The same run with the
       comparator on outp and outn gave 0.49 % and 1.46 % on the 27 seeds that completed.
   * - B4
     - Under the constant-gm bias the branch currents rise at ss, 3.0 V, 70 C with low
       resistors, so the switch drops grow and the sinks could leave saturation.
     - Margin on mean error and linearity at that crossing.
     - None needed: the sinks keep 0.063 V beyond saturation there, more than at 0 C.
     - shifter_headroom at ss, 3.0 V, 70 C with fast passives (A2), and every block's bench and
       rectify at that crossing (``doc/crossings.rst``).

Findings on the released channel
--------------------------------

A design review of the released channel ran it where the specification's body range takes it and
read the sheets as a designer would (findings M3, E1, E2, E3 and S1 of the plan's review). The
figures below are from ``signoff run signoff/kokra.toml`` in the clean-clone CI run of commit
8dd92db (extracted level shifter, the other cells schematics with wire loads) unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M3
     - A row on the comparator's offset alone would not close the 40 mV row: the swap offset,
       read as inp - inn at each sel edge, spanned -14 to +8 mV over 30 seeds (sigma near
       5 mV), and the comparator's own offset measured 6.45 mV sigma (comparator_offset,
       typical, released comparator).
     - Blocks body_range_mismatch.
     - A two-stage preamplifier ahead of the comparator (``cells/comparator.sch``) and, for the
       level shifter's share, input devices of 800 um by 4 um and NMOS cascodes of 80 um by
       8 um (``doc/offset_split.rst``).
     - Row comparator_offset, ±2.1 mV at three sigma over 30 seeds at every corner: -1.24/+1.25 mV typical, -1.15/+1.16 mV slow, -1.41/+1.40 mV fast. The swap offset in the channel at 40 mV spans -0.87 to +0.60 mV over the 30 seeds at typical (sigma 0.35 mV), -0.81 to +0.61 mV at slow and -0.99 to +0.58 mV at fast.
       rectify prints swap_rise_mv, swap_fall_mv and swap_offset_mv at the sel edges of the
       measured periods.
   * - E1
     - At 25 mV and 20 kHz selb crossed mid-rail 2.4 ns after sel, so the tails lost their path
       for 1.4 ns, the sinks and loads for about 1.1 ns, and all four feedback gate switches
       conducted together.
     - Glitch at every slow crossing, fb tied to vss.
     - Interlocked drivers: each state's NAND also takes the other state's sense inverter, so a
       state turns off only once the other conducts, whatever the skew. Balanced comparator
       output inverters (``doc/notes/exchange_skew.rst``).
     - Row exchange_path (channel at 25 mV, 20 kHz, every corner, 20 % of a drain's room at
       most): 4.9 % typical, 4.9 % slow, 5.3 % fast. The released drivers gave 100 % (fold
       loads) at typical. Row exchange_skew (4 ns of skew both ways): 5.8, 6.3 and 5.4 %. The
       fault exchange_interlock_own is caught by exchange_skew (62 to 81 %).
   * - E2
     - At 40 mV peak (50 ohm, 1 nF, 800 uA) over 30 seeds the mean error reached -3.87/+2.51 %
       (typical), -4.07/+2.52 % (slow) and -3.66/+2.84 % (fast) against ±2 %.
     - Misses the specification's accuracy inside its own body range.
     - As M3.
     - Row body_range_mismatch (binding, ±2 %): -0.59/+1.27 % typical, -0.62/+1.27 % slow, -0.32/+1.48 % fast. Stretch ±1 %: missed at every corner by the same figures, printed and gating nothing.
   * - E3
     - The edge bench judged overlap at vdd/2, only at 0.5 V and 100 kHz, and never looked at
       the feedback gate switches. The comparator bench measured skew on a 10 mV step.
     - The checks could not see E1.
     - The exchange is judged by where each exchanged drain goes, in the channel at the slowest
       crossing and on the cell alone with a skew beyond it.
     - Rows exchange_path and exchange_skew, as E1.
   * - S1
     - None of the five leaf schematics had a wire; each was a grid of devices with a label on
       every terminal, and no cell had a symbol.
     - Sheets could not be read or placed.
     - Every leaf sheet redrawn with its signal flow, wires and size reasons, and a symbol per
       cell with its pins in the ``.subckt`` order. The sorted device lines of opamp, swap_mux
       and bias are identical before and after; comparator and level_shifter changed only as
       M3 and E1 say.
     - None in CI. ``make pictures`` draws ``doc/cells/``, shown in the README.

Review of the small-signal changes
----------------------------------

The changes above were read once more, with the specification and the plan only. The reviewer
reported five cases.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - At zero input a seed whose offset lies within the comparator's linear range could leave
       sel and selb near mid-supply, with every mux gate half on.
     - Would void zero_input.
     - None needed: the inverters after the decision stage add enough gain that the select lines
       stay at the rails even at nominal, where the second stage rests at 1.07 V.
     - zero_input prints select_rail_mv, the furthest either line comes from its rail over the
       window: 4e-5 mV at most over the 30 seeds at typical.
   * - C2
     - The new rows add about 35 CPU-minutes, past the 30-minute aim of CI.
     - The CI aim.
     - Measured instead of estimated. comparator_offset keeps the mux and the whole level
       shifter as its load, since that is the comparator's next stage.
     - The CI time of the clean-clone run in the README.
   * - C3
     - In power-down the start-up's pull-up and follower would feed nfold once the sinks stop.
     - The power-down current budget of the next stage.
     - Left for the power-down mode: the sense node must be tied low and the pull-up cut when pd
       is high.
     - The power-down bench, when it is built.
   * - C4
     - With the preamplifier the comparator has four gain stages, not the two-stage comparator
       that the specification names.
     - A departure from the specification's list of parts.
     - The two-stage open-loop comparator without hysteresis is kept as the decision stage, and
       the preamplifier is stated as such here, in the README and in the datasheet. Enlarging
       the two stages alone for 0.7 mV would need about fifty times their area, and the first
       stage's output, charged by a few uA at 10 mV overdrive, would then take hundreds of ns.
     - Row comparator_delay: 25.4 ns typical, 26.7 ns slow, 24.3 ns fast against 50 ns.
   * - C5
     - The layout had to follow the changed schematic, and the new figures were from the
       schematic.
     - Would block LVS and every extracted row.
     - ``layout/level_shifter.tcl`` redrawn for the new devices and drivers.
     - ``signoff/level_shifter.toml`` (DRC, LVS, its row and its fault) and every row of
       ``signoff/kokra.toml`` on the extracted cell.

Findings on the drawn level shifter
-----------------------------------

A check of the drawn level shifter against the kit's rules, beyond what the kit's deck marks,
named one finding. Its figures are from the extracted level shifter in the clean-clone CI run
of commit 8ca9420.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - level_shifter:drc:level_shifter/LU.b. The fold sink units are 110 um tall inside one
       ring, so the band from 22 to 96 um above the fold's lower edge lay over 20 um from a
       substrate tie on 20 units. The kit's deck passes an N+ region once any part of it is
       within reach, so it did not mark the band.
     - Breaks the kit's latch-up rule.
     - A 0.3 um tie column in each of the 21 gaps of the array, joined to the ring
       (``doc/notes/sink_ties.rst``).
     - ``make latchup`` (``layout/latchup.drc``, in ``make check``): 0 markers, 38 without the
       columns. The fault sink_ties_missing is caught by it in ``signoff/level_shifter.toml``.
       Row shifter_phase_margin at fast: 58.97 deg against 55.
