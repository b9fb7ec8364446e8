.. Written by make noise (scripts/noise_table.tcl) from signoff sim runs on 2026-12-23.
   Do not edit by hand.

Input-referred noise estimate
=============================

These figures are an estimate. ngspice has no periodic noise analysis, so the noise bench
(benches/noise.sp) runs .noise about the operating point of each static state of the select lines,
with a DC differential input of +0.25 V (sel high) and -0.25 V (sel low) about 1.0 V. In operation
the mux and the exchange switch at every zero crossing and move noise between bands, which a static
analysis cannot show.

The channel is simulated from its schematics with the extracted netlist of level_shifter in place of
its schematic. The figures were made by ``make noise``, which runs ``signoff sim
benches/datasheet.toml noise --corner CORNER`` at each corner.

The inputs are driven from an ideal source, so no source noise is included. The output is loaded
with the chip's RC low-pass (100 kohm rhigh, 100 pF cap_cmim). The density is referred to the
differential input from out at 50 kHz. The rms is the noise at the filter node integrated from 100
Hz to 100 MHz and divided by the channel's gain of 4, and it holds the filter's own kT/C (6.4 uV at
the filter node at 27 C, 1.6 uV at the input).

The kit's rppd and rhigh resistors make their thermal noise in .noise. A lone strip of each, sized
as in the channel, gives 1.000 to 1.009 times 4kTR at 50 kHz at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - Density at 50 kHz (nV/sqrt(Hz))
     - rms, 100 Hz to 100 MHz (uV)
     - Gain at 1 kHz
   * - typical (tt, 3.3 V, 27 C)
     - sel high
     - 104.3
     - 22.96
     - 4.0012
   * - typical (tt, 3.3 V, 27 C)
     - sel low
     - 104.3
     - 22.96
     - -4.0012
   * - slow (ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs)
     - sel high
     - 103.8
     - 20.34
     - 4.0023
   * - slow (ss, 3 V, 0 C, res wcs, cap wcs, hbt wcs)
     - sel low
     - 103.8
     - 20.34
     - -4.0023
   * - fast (ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs)
     - sel high
     - 106.8
     - 27.68
     - 4.0003
   * - fast (ff, 3.6 V, 70 C, res bcs, cap bcs, hbt bcs)
     - sel low
     - 106.8
     - 27.68
     - -4.0003

Resistor check, noise power of a lone strip over 4kTR at 50 kHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - rppd
     - rhigh
   * - typical
     - 1.000
     - 1.006
   * - slow
     - 1.000
     - 1.009
   * - fast
     - 1.000
     - 1.004
