Exchange residue over its budget
================================

With the first exchange (tails of both pairs, fold sinks and loads exchanged, input devices
200 um by 2 um, NMOS cascodes 20 um by 1 um), shifter_dc over 30 seeds at typical left a residue
of 0.72 mV mean and 0.89 mV sigma, so mean plus three sigma was 3.4 mV against the 1.8 mV of
the row shifter_residue (three times the 0.6 mV sigma budget). The residue came from what is not
exchanged: the input devices (0.52 mV sigma) and the NMOS cascodes (0.35 mV), and from a
systematic 0.48 mV.

- The cascodes went to 40 um by 4 um, with their bias replicas MB6 and MB7. Their lower DIBL also
  halved the systematic part, which came from o1 and py sitting 0.24 V apart on the two cascode
  drains.
- The output device MO went from 40 um to 16 um, so that o1 sits near py at balance.
- The input devices went to 800 um by 2 um. With them alone, the residue met the row at typical
  and slow but reached 1.97 mV at fast.
- The feedback pair is now exchanged by its devices (gate and drain switches) instead of its
  tails, which cancels its input devices as well. Mean plus three sigma of the residue is now 1.20 mV
  at typical, 1.19 mV at slow and 1.28 mV at fast (schematic, 30 seeds).
