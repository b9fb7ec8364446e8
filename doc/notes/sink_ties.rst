Substrate ties inside the fold sink array
=========================================

The fold sink array is 22 units of one 110 um by 10 um finger at an 11.4 um pitch, inside one
substrate ring. The kit's rule LU.b asks that every part of N+ Activ outside an n-well lie within
20 um of a substrate tie. The ring reaches only the lowest and highest 20 um of each unit, which
leaves a band from 22 um to 96 um above the fold's lower edge, across 20 units, out of reach.
The kit's deck does not mark it, because it passes an N+ region that touches a tie's reach
anywhere, and each unit's diffusion touches the ring's.

Each of the 21 gaps between units now holds a tie column of 0.3 um diffusion with one contact
row and Metal1, from the units' lower diffusion edge into the ring at the top, which carries it
to vss. The 0.72 um gaps take it with 0.21 um to both units (Act.b, and pSD.d with the 0.03 um
pSD enclosure of pSD.c1), so no unit moves and every unit has a tie on both sides. No part of
an N+ region is now over 6 um from a tie.

`make latchup` (`layout/latchup.drc`) holds LU.b for every part of each region, and the
planted fault sink_ties_missing shows it marking the band. With the columns, the extracted
level shifter's phase margin at fast is 58.97 deg against 55 deg (shifter_phase_margin in the
clean-clone CI run of commit 8ca9420).
