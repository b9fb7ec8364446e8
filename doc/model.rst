Verilog-A model of the channel
==============================

``model/channel.va`` (module ``kokra_channel``, ports ``vdd vss inp inn out`` as the channel)
is the behavioural model that the long records and the agreement row use. ``make model``
compiles it with OpenVAF into ``build/model/channel.osdi``. It uses continuous-time constructs
only, so ngspice's timestep control sees every change.

Equations
---------

With vs = v(inp) - v(inn):

- Gain stage: g + dg/dt / (2 pi fg) = ad vs.
- Sign: s + tc ds/dt = tanh((vs - vc) / wc), so s runs from -1 to +1 and crosses zero a lag
  tc ln 2 after the input crosses the threshold vc.
- Swap: a - b = s g, and the exchange state is x = (1 + s) / 2.
- Level shifter: its target is gls (s g + x vosa + (1 - x) vosb), held above vfloor by a
  softplus of width knee, then one pole at fls. The output drives the load through rout (1 ohm).

The model draws no supply current and has no input capacitance, noise or mismatch. Its vdd
port is there so that it drops into the channel's place.

Fitting
-------

The model bench (``scripts/model.tcl``) runs the blocks at the corner through the sign-off's
header and netlist, with the level shifter's extracted layout:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - Fit
   * - ad, fg
     - ``benches/model_blocks.sp``: gain stage, mux and level shifter, sel held in each state
     - slope of outp - outn over ±0.65 V, and the -3 dB frequency, averaged over both states
   * - gls, vosa, vosb
     - same, a - b from -0.1 to 1.3 V
     - slope from 20 mV to 1.3 V; the offset at that gain below 0.1 V, in each state
   * - vfloor, knee
     - same, a - b from -20 to 20 mV in 0.4 mV steps
     - lowest output below -5 mV, and the least-squares width of the softplus
   * - fls
     - same, AC at a - b near 0.6 V
     - -3 dB frequency of out / (a - b)
   * - vc, wc
     - ``benches/model_comparator.sp``: comparator with the mux and level shifter as its load
     - zero crossing and half the span from tanh(-1) to tanh(1) of a 10 uV/us ramp through the
       threshold, which a triangle of 20 mV each way finds first
   * - tc
     - same, steps from 100 mV beyond the threshold to 10 mV past it
     - mean delay of both edges over ln 2

The gain is the slope over the whole range, but the offset is taken below 0.1 V, where it
weighs most against the signal. The level shifter's transfer bows by about 0.2 mV
input-referred over its range (``doc/notes/shifter_fit.rst``), which the model leaves out. In
the clean-clone CI run of commit 8dd92db the model's mean output at full scale and 50 kHz lay
0.060 % (typical), 0.077 % (slow) and 0.069 % (fast) of the full-scale mean from the
transistors'. At 5 % of full scale the model's error (``doc/records/linearity.rst``) is 0.26,
0.21 and 0.63 % of the reading, where the transistor channel's linearity bench in the same run
gives 0.42, 0.35 and 1.03 %, a difference of 0.020 % of the full-scale mean at most.

The bench then runs the transistor channel and the model on the rectify stimulus at 0.5 V peak
and 50 kHz and prints agreement_pct, the absolute difference of their mean outputs in % of the
full-scale mean (1.273 V), with the fitted parameters beside it. It writes the model card
(``kokra_fit.spice``) into its run folder, where ``make records`` finds it. The model alone runs
at reltol 1e-6 (``doc/notes/model_timestep.rst``). ``model_fit`` runs the fits alone, and the
rows gain_stage_gain and shifter_bandwidth judge two of its figures.

A deliberate slip in the gain stage (``tests/faults/gain_feedback_short.patch``, one Rf strip
10 um short) takes the fitted gain to 1.983 at typical, a mean-output error near -0.8 % that
every channel row passes. The row gain_stage_gain catches it.
