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
