Rectify runs stopped just before a comparator decision
======================================================

A rectify run at 40 mV peak, 50 kHz, with a 50 ohm body and mismatch seed 22 at typical stopped
at 14.06 us with "timestep too small; trouble with node ce_p". On the channel with the exchange
(schematic) the same stop came in most 20 kHz runs and in 10 to 12 of 30 seeds at 100 kHz, always in the
last tens of ns before sel changed.

ce_p is the testbench node between the floating current source and its electrode resistor. It
has no capacitance, so ngspice names it once the Newton iteration fails, but a 10 pF capacitor
on it did not help. The failing step starts from an accepted point while the comparator's
internal nodes are already moving. Each of these cured it on the failing runs: a max step of
2 ns (103 s a run instead of 8), backward Euler (35 s), and a charge tolerance of 1e-15 C
instead of the default 1e-14 C (14 s). ngspice's default charge tolerance is larger than the
charge that the comparator's small nodes move, so the step control let the step grow into
the decision.

Every bench now runs with chgtol=1e-15 (``[spice]`` in ``signoff/kokra.toml``). The seed-22
case completes on the first channel (-9.9 % mean error at 40 mV, from its 4.4 mV level-shifter
offset). On the present channel with the extracted level shifter, all 30 seeds complete at
40 mV with a 50 ohm body at typical (seed 22 at 0.17 %, sigma over the seeds 1.06 % of the
reading). The row body_range holds rectify at 40 mV over the body range of the specification
(50 and 820 ohm, 0.1 and 1 nF) at every corner.
