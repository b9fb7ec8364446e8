Exchange drivers lost the overlap at slow crossings
===================================================

The delay-based drivers turned a state on from the falling select line and off from the rising
line plus about 1.6 ns. At 25 mV and 20 kHz the comparator's selb fell 2.4 ns after sel rose,
since its output NMOS was 0.7 um against a 3 um PMOS, so the tails lost their path for 1.4 ns,
the sinks and loads for about 1.1 ns, and all four feedback gate switches conducted together.
The exchanged drains then drifted toward their rails: 100 % of the fold loads' room and 47 % of
the sinks' (rectify at 25 mV, 20 kHz, typical, extracted), and 196 % of the sinks' room with a
skew of 4 ns (exchange_skew, typical, schematic). The edge bench judged overlap at vdd/2, at
0.5 V and 100 kHz only, where the skew was small, so it never saw this.

Each state's NAND now also takes the other state's sense inverter, which reads that state's
PMOS line (``doc/offset_cancellation.rst``). A state turns off only after the other one
conducts, whatever the order of sel and selb, and the comparator's output inverters are
balanced (1.2 um NMOS). The rows exchange_path and exchange_skew judge the drift of every
exchanged drain, in % of its room toward its rail.
