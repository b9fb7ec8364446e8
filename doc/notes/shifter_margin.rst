Level-shifter phase margin fell with the larger devices
=======================================================

Enlarging the input devices to 800 um by 2 um and the NMOS cascodes to 40 um by 4 um brought the
level shifter's loop margin at the fast corner from 74 to 42 degrees (shifter_loop on the
schematic, output near 1.3 V). The larger gate of the feedback device put a pole at fb against the 20 kohm divider,
and the cascodes' gate capacitance lowered the fold-node pole.

CFF went from 0.22 to 0.73 pF, which cancels the fb pole again (a compensated divider needs CFF
equal to the capacitance at fb), and CC from 0.43 to 0.86 pF, which moved the crossing from about
6 to 3 MHz. The margin is now 77 degrees at fast and over 80 at typical and slow. Rectify at
100 kHz stayed at 0.12 to 0.14 % mean error.

The input devices were later lengthened to 800 um by 4 um and the NMOS cascodes to 80 um by
8 um, for the residue at 40 mV peak. The margin at fast fell to 54 degrees (schematic). CC at
28 um square (1.2 pF) brought it back to 66 degrees, with the fitted bandwidth at 2.45 MHz at
slow. A larger CFF (31 um square) gave 58 degrees with CC at 24 um and 72 degrees with CC at
28 um, but moved the fitted bandwidth to 7.3 and 1.7 MHz, since its zero no longer sits where
the single-pole fit expects it, so CFF stays at 22 um.
