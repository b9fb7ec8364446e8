Wrong sign in the current injection of the loop benches
=======================================================

The loop gain of the gain stage and of the level shifter is measured by double injection at the
break: a voltage source for Tv, then a current source for Ti. The first version took Ti from the
current in the break source with the wrong reference direction, so the combined loop gain showed
a phase margin that did not follow the compensation.

We fixed it by defining ig as the current returned through the break source per unit of injected
current and taking Ti = (1 - ig) / ig. The corrected decks were checked on toy op-amps with a
known single pole, where they gave the expected unity-gain frequencies (1.0 MHz in common mode,
0.5 MHz differential) and 90 degrees of margin, before they were run on the transistors.
