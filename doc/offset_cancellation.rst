Offset cancellation in the level shifter
========================================

The level-shifter offset lands on the mean output at first order, so an untrimmed channel with
the first level shifter (4.4 mV sigma) missed the ±2 % mismatch row. We now cancel most of the
offset by exchanging matched parts of the level shifter on every comparator decision. An error
current that raises the output in one half period lowers it in the next, and the RC filter after
the channel averages the two.

What is exchanged
-----------------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Group
     - How it is exchanged
     - Switches
   * - Fold sinks MSX, MSY
     - Each sink drain (kx, ky) goes to foldx or foldy
     - NMOS 20 um by 0.5 um, 8 mV at 90 uA at ss, 3.0 V, 0 C
   * - Tails MT1, MT2 of the signal pair
     - Each tail drain (t1, t2) goes to s1 or s2
     - PMOS 40 um by 0.5 um, wells at vdd, 9 mV into s1 with a at 1.65 V
   * - Feedback pair M3, M4 with its tails
     - The two devices trade gates (fb and vss) and drains (foldy and foldx)
     - NMOS 4 um gate switches, NMOS 20 um drain switches
   * - PMOS loads MLX, MLY
     - Each load drain (lx, ly) goes to qx or qy
     - PMOS 8 um by 0.5 um, 15 mV at 10 uA

The signal pair keeps its devices and exchanges its tails. Exchanging its devices would need gate
switches that undo the swap mux. The feedback pair is exchanged by its devices instead, which
takes its input devices, its tails and Rs with it. Its gates sit at fb and vss, and fb is near
0 V when the mux swaps, so the gate exchange leaves almost no step. This also removes the tail
switches into the low source node (near 0.8 V beside the gate at vss), which could only work in
saturation.

Not exchanged: the input devices of the signal pair and the fold cascodes. They set the residue,
so all four input devices are 800 um by 4 um (3200 um2 each), since the two pairs' Gm must track
for the gain of two, and the NMOS cascodes are 80 um by 8 um. At 40 mV peak these two groups set
the spread of the mean error (``doc/offset_split.rst``).

Exchange drivers
----------------

Every current source must always have a path, so the current-carrying switches make before they
break, and the overlap must come from the order of the lines inside the cell rather than from a
delay that a skew between sel and selb could exceed. Each state has a NAND, an inverter and a
sense inverter:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Line
     - State A (sel high)
     - State B (sel low)
   * - NMOS switch line
     - gan = NAND(selb, bon)
     - gbn = NAND(sel, aon)
   * - PMOS switch line
     - gap = NOT gan
     - gbp = NOT gbn
   * - sense of the PMOS line
     - aon = NOT gap
     - bon = NOT gbp

The sense inverters have a 1 um PMOS against a 4 um NMOS, so they trip near 0.8 V. When sel
falls, gbn rises at once and B conducts. A turns off only once selb is high and gbp has fallen
through B's sense inverter, so the NMOS lines overlap by a NAND and two inverter delays and the
PMOS lines by one more. With both select lines low (one edge early) both states conduct, and
with both high the pair keeps the state it had. With sel and selb complementary the DC solution
is unique, so the operating point converges on every seed.

The gate switches of the feedback pair use the other state's PMOS line as an active-high
signal: fb reaches M3 through a switch driven by gbp, which is high only in state A. A PMOS line
rises only after the other one has fallen, so the gate switches never conduct together and the
gates hold their charge through the overlap instead of shorting fb to vss.

The first version was a cross-coupled NOR pair without the select inputs in each gate, whose
operating point failed on a third of the mismatch seeds. The second took each state's line as the
AND of a select line and its delayed copy, and lost the overlap wherever the comparator's
outputs were skewed by more than its 1.6 ns delay (``doc/notes/exchange_skew.rst``).

Comparator input
----------------

The comparator now compares the gain stage's inputs (inp, inn) rather than its outputs. The swap
mux connects the level shifter's input capacitance, charged to one gain-stage output, to the
other output. That charge sharing pushes outp and outn toward each other by the very difference
that the comparator has just seen, and with the larger input devices it reverses it, so a
comparator on outp and outn chatters near zero input (21 sel edges in the first 2.3 us of a
100 kHz run at typical). On inp and inn the decision is taken before the gain stage, where the
mux cannot reach, and the same run shows one edge. The comparator's own offset and the gain
stage's delay move the swap by a few ns, which changes the mean output in second order only.

Simulator tolerance
-------------------

With ngspice's default charge tolerance (chgtol 1e-14 C) the channel stopped with "timestep too
small" just before a comparator decision whenever switches toggled in the run, on the present
level shifter and, rarely, on the first one (seed 22 at 40 mV peak with a 50 ohm body). The
node named in the message (ce_p, the floating current-source node of the testbench) is only where
the iteration gave up. A max step of 2 ns or chgtol 1e-15 C cures it, and the latter costs about
1.7 times the run time, so every bench now runs with chgtol 1e-15 (``signoff/kokra.toml``). The
seed-22 case completes with it and gives -9.9 % on the first level shifter.
