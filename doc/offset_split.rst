Level-shifter offset by device group
====================================

The level-shifter offset is split by leaving mismatch on in one device group at a time, with
mm_ok=0 on every other device, over the same 30 seeds at typical. ``make offset-split`` writes
the group netlists (``scripts/offset_split.tcl``), runs shifter_dc on the schematic for each
group and prints the table. Figures are in mV, as mean and sigma over the seeds.

Note that the kit draws a random number only for devices with mismatch on, so the draws of one
group differ from its draws with every group on. The sigmas of the groups are therefore sound,
but their per-seed values do not add up to the all-on run. Seeds 1 to 30 happen to give a
higher offset than a second draw of 30 (4.4 against 3.4 to 3.8 mV with every group on at the
present schematic), which is why the groups add in quadrature to less than the all-on figure.

Before the exchange
-------------------

The first channel (commit 8af3a66, level shifter without exchange), shifter_dc offset at 50 mV
differential.

.. list-table::
   :header-rows: 1

   * - Group
     - Offset sigma
   * - fold sinks MSX, MSY
     - 3.02
   * - tails MT1 to MT4
     - 1.22
   * - PMOS loads MLX, MLY
     - 1.18
   * - input devices M1 to M4
     - 0.52
   * - cascodes
     - 0.31
   * - every group on
     - 4.60

With the exchange
-----------------

The present schematic, in both select states. The residue is half the sum of the two states'
offsets and reaches the mean output. The cancelled part is half their difference.

.. list-table::
   :header-rows: 1

   * - Group
     - Offset, sel high
     - Residue
     - Cancelled part
   * - fold sinks
     - 0.60 ± 2.93
     - 0.09 ± 0.00
     - 0.51 ± 2.93
   * - tails of the signal pair
     - -0.04 ± 1.22
     - 0.09 ± 0.00
     - -0.13 ± 1.22
   * - PMOS loads
     - -0.13 ± 1.16
     - 0.09 ± 0.00
     - -0.22 ± 1.16
   * - input devices, 800 um by 2 um
     - 0.06 ± 0.30
     - 0.10 ± 0.17
     - -0.04 ± 0.25
   * - NMOS cascodes, 40 um by 4 um
     - 0.12 ± 0.13
     - 0.12 ± 0.13
     - 0.00 ± 0.00
   * - PMOS cascodes
     - 0.09 ± 0.00
     - 0.09 ± 0.00
     - 0.00 ± 0.00
   * - exchange switches
     - 0.09 ± 0.02
     - 0.09 ± 0.01
     - 0.00 ± 0.01
   * - bias devices and bias block
     - 0.09 ± 0.00
     - 0.09 ± 0.00
     - 0.00 ± 0.00
   * - output stage and compensation
     - 0.09 ± 0.00
     - 0.09 ± 0.00
     - 0.00 ± 0.00
   * - Rs and divider
     - 0.11 ± 0.05
     - 0.11 ± 0.05
     - 0.00 ± 0.00
   * - every group on
     - -0.66 ± 4.39
     - 0.14 ± 0.35
     - -0.80 ± 4.35

The nominal offset is 0.09 mV. The exchange leaves the input devices of the signal pair (the
feedback pair's are exchanged with it) and the NMOS cascodes, 0.35 mV sigma in all, against the
budget of 0.6 mV. The row shifter_residue holds mean plus and minus three sigma within 1.8 mV at
every corner.

At 40 mV peak
-------------

At 40 mV peak (50 ohm and 1 nF with the source at 800 uA, 50 kHz) the mean error is split the
same way, from rectify on the channel over seeds 1 to 30 at typical, schematic
(``make offset-split-small``). The group front holds the op-amps, the mux and the bias block;
comparator and shifter hold those cells whole. The run below was made with the preamplified
comparator and the level shifter's input devices still at 800 um by 2 um and its NMOS cascodes at
40 um by 4 um, in %.

.. list-table::
   :header-rows: 1

   * - Group
     - Mean error
     - Mean less and plus three sigma
   * - comparator
     - 0.29 ± 0.02
     - 0.23 to 0.36
   * - front
     - 0.30 ± 0.03
     - 0.21 to 0.38
   * - level shifter
     - 0.34 ± 0.47
     - -1.08 to 1.75
   * - its input devices
     - 0.28 ± 0.39
     - -0.90 to 1.47
   * - its NMOS cascodes
     - 0.36 ± 0.25
     - -0.38 to 1.10
   * - its fold sinks
     - 0.30 ± 0.02
     - 0.23 to 0.36
   * - every group on
     - 0.23 ± 0.57
     - -1.46 to 1.93

The comparator no longer counts, and the level shifter's share comes from the parts that the
exchange leaves alone: the input devices of the signal pair and the NMOS cascodes. Their areas
were therefore doubled and quadrupled (800 um by 4 um and 80 um by 8 um). On the extracted level
shifter the row body_range_mismatch then holds -0.59/+1.27 % at typical, -0.62/+1.27 % at slow
and -0.32/+1.48 % at fast against ±2 % (clean-clone CI run of commit 8dd92db). The stretch of
±1 % is missed at every corner. Its spread would have to fall by a third at typical and slow,
about twice the present area of both groups, and at fast the mean alone is 0.58 %, which a
smaller spread does not remove.

The same split on the present design (``make offset-split-small`` of commit 8dd92db, schematic,
typical), in %:

.. list-table::
   :header-rows: 1

   * - Group
     - Mean error
     - Mean less and plus three sigma
   * - comparator
     - 0.32 ± 0.02
     - 0.25 to 0.39
   * - front
     - 0.33 ± 0.03
     - 0.24 to 0.41
   * - level shifter
     - 0.29 ± 0.37
     - -0.82 to 1.41
   * - its input devices
     - 0.32 ± 0.25
     - -0.42 to 1.06
   * - its NMOS cascodes
     - 0.33 ± 0.12
     - -0.01 to 0.68
   * - its fold sinks, tails and loads, each
     - 0.32 ± 0.02
     - 0.26 to 0.39
   * - every group on
     - 0.39 ± 0.35
     - -0.66 to 1.44

The input devices' share fell from 0.39 to 0.25 % and the cascodes' from 0.25 to 0.12 %, as
their areas predict. The input devices of the signal pair now set most of what is left.
