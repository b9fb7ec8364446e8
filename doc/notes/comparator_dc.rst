The preamplified comparator defeated DC solutions
=================================================

The comparator with its preamplifier has a gain of about 40 before its decision stage. Two
benches that solved it at a fixed input failed with it.

- comparator_offset with a DC supply: the operating point failed (gmin and source stepping,
  then the transient start) on 8 of 30 seeds at typical, schematic. The bench now ramps the
  supply from 0 V in 1 us, so that the operating point is the trivial one, and waits 2 us before
  its triangle. All seeds complete at every corner.
- model_comparator's DC sweep from -20 to +20 mV in 0.1 mV steps stopped at the transition at
  slow ("Transient op failed"), since a step there lands inside the comparator's linear range
  of a few uV. The threshold now comes from a triangle of 20 mV each way in 2 us, as half the sum
  of its two trip points, which also cancels the comparator's delay. The fine ramp of 10 uV/us
  through the threshold is unchanged.

The comparator, gain_loop and model_comparator benches, which solve the whole channel or the
comparator with its loads at a DC supply, still failed their operating point at slow (gmin and
source stepping, then the transient start, with nan in the bias block). The released comparator
with the new level shifter failed, and the new comparator with the released level shifter too;
only the released pair converged. A shunt of 1e12 ohm from every node to ground
(``rshunt=1e12`` in ``[spice]``) makes each of them converge. It draws 3 pA at 3 V from a node,
against branch currents of 10 uA and more.
