Crossings of the specified ranges
=================================

The three sign-off corners pair slow devices with slow passives, cold and low supply, and fast
with fast, hot and high supply. The specification's ranges (3.0 to 3.6 V, 0 to 70 C, untrimmed
passives) also allow the crossings below, which CI does not run. ``make crossings`` runs each
block's bench (opamp, comparator, shifter_dc, shifter_loop, gain_loop, startup) and the channel
(rectify at 0.5 V and 20, 50 and 100 kHz, at 0.65 V and 20 kHz, at 40 mV over the body range
and at 25 mV and 20 kHz) once at each of them, with
every row of ``signoff/kokra.toml`` judged there, and writes ``doc/crossings_figures.rst``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
     - Passives
   * - ss_3v0_0c_slowpass
     - ss, 3.0 V, 0 C
     - slow (wcs)
   * - ff_3v0_70c_fastpass
     - ff, 3.0 V, 70 C
     - fast (bcs)
   * - ss_3v0_70c_fastpass
     - ss, 3.0 V, 70 C
     - fast (bcs)
   * - ff_3v6_0c_slowpass
     - ff, 3.6 V, 0 C
     - slow (wcs)

The last column of the table (headroom) is ``benches/shifter_headroom.sp`` on the schematic at
ss, 3.0 V, 0 C and ss, 3.0 V, 70 C with fast passives, in both select states over a - b from 0
to 1.3 V: Vds - Vdsat of the tails, sinks and loads, and the drops across the exchange switches
that conduct. It probes devices by name, so it runs on the schematic. Each cell of that column is
the worse of the two crossings.

The level shifter in these runs is the extracted layout, and the other cells are schematics with
their wire estimates. Rows with mismatch seeds are left out (``--samples 0``). A row that names
fewer corners is still judged at every crossing, so the power row, for example, appears at
supplies where no power limit applies.

What the runs showed
--------------------

Every row holds at every crossing (the table would mark a miss as "missed" and a run that gave
no figure as "not measured"). The runs in the table were made again for the preamplified
comparator and the interlocked exchange drivers. The hot, slow, low-resistance crossing is where
the constant-gm bias drives the most current, so the full-steering voltage (2.68 V) and the
supply power (3.73 mW) are highest there. The fast, hot, low-supply crossing has the lowest loop
margins, 61.5 degrees for the gain stage and 59.5 for the level shifter. Mean errors stay within
0.22 % at full scale and 0.40 % at 40 mV over the body range, and no exchanged drain leaves more
than 6.3 % of its room at 25 mV and 20 kHz.

.. include:: crossings_figures.rst
