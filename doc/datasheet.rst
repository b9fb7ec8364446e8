Kokra detector channel
======================

Kokra is the detector channel of a bioimpedance body-composition front end in IHP SG13G2
(sg13_hv devices, rppd and rhigh resistors, cap_cmim capacitors). It takes the differential
voltage sensed across a body segment and gives a ground-referenced, full-wave rectified output
whose mean is four times the mean sensed magnitude. The chip's RC low-pass behind it averages
that output for a converter.

A gain stage doubles the sensed difference with a common-mode gain of one. A comparator on the
gain stage's inputs, a two-stage open-loop comparator behind a two-stage preamplifier, finds the
sign, a mux passes the larger output to ``a`` and the smaller to
``b``, and a differential difference amplifier (DDA) turns 2(a - b) into an output referred to
vss. On every comparator decision the DDA also exchanges its matched current sources and its
feedback pair between its two sides, so that most of its offset cancels in the mean output of an
untrimmed part. The channel needs no trim, clock or external reference.

::

    inp ─┬───►┌──────────────┐ outp  ┌────────────┐ a   ┌───────────────┐
         │    │ gain_stage   ├──────►│ swap_mux   ├────►│ level_shifter ├──► out ──[100k]──┬── filt
    inn ─┼─┬─►│ 2 op-amps    │ outn  │ 4 TGs      │ b   │ DDA, exchange │                [100p]
         │ │  │ Ad 2, Acm 1  ├──────►│            ├────►│ out = 2(a - b)│                  │
         │ │  └──────────────┘       └─────▲──────┘     └───────▲───────┘                 vss
         │ │                               │ sel, selb          │
         └─┴──►┌────────────┐              │                    │
               │ comparator ├──────────────┴────────────────────┘
               └────────────┘     bias: beta multiplier with start-up, 10 uA to every block

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - 0 V, the output's reference
   * - inp, inn
     - input
     - sensed difference, common mode 1.0 V, up to 0.65 V peak differential; full scale is
       0.5 V peak. Each sees op-amp and comparator gates only.
   * - out
     - output
     - rectified output, 4 |inp - inn| instantaneous, 0 to 2.6 V, into the 100 kohm and 100 pF
       filter and no more than 65 uA of load with the internal divider

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 3.0 to 3.6 V, one supply
   * - Temperature
     - 0 to 70 C
   * - Signal frequency
     - 20, 50 and 100 kHz (the model's record covers 10 to 200 kHz)
   * - Source
     - sine current of at most 800 uA into the body through 1 kohm per electrode
   * - Body
     - 50 to 820 ohm in parallel with 0.1 to 1 nF, held at 1.0 V common mode
   * - Load
     - 100 kohm (rhigh) and 100 pF (cap_cmim) to vss
   * - Supply current
     - 0.97 mA at 3.3 V and 27 C, typical (the power row's 3.19 mW at 100 kHz)

Electrical characteristics
--------------------------

Every figure below is from the clean-clone CI run of commit 8ca9420 on 2026-12-24 (``.ci/run``,
which runs ``signoff run`` on ``signoff/kokra.toml`` and ``signoff/level_shifter.toml`` and ended
SIGNOFF PASS on both). The
corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, slow resistors, capacitors and
bipolars) and fast (ff, 3.6 V, 70 C, fast passives). A row with mismatch gives the mean and three
sigma over seeds 1 to 30. A figure from "transistors" is the channel or a block at transistor
level, with the level shifter's extracted layout (capacitance only) and the other cells as
schematics with estimated wire loads. "model fit" is a parameter of the Verilog-A model fitted
from those blocks at that corner. "extracted, alone" is the level shifter's extracted layout
by itself. The rows after model_agreement are the project's own block targets, and stretch
rows gate nothing. Where a row names one corner, the others are blank. The fitted parameters
are named as the model bench prints them (fit_vc_mv is the comparator threshold vc in mV, and
so on, as in ``doc/model.rst``). The table is ``doc/datasheet_figures.rst``, which
``make datasheet-table`` writes.

.. include:: datasheet_figures.rst

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate from ``.noise`` about each
static state of the select lines (``make noise`` on commit 8dd92db, before the sink array's tie
columns, ``doc/records/noise.rst``), with the schematic channel and the extracted level shifter
and a noiseless source. Referred to the differential
input, the density at 50 kHz is 104.3 nV/sqrt(Hz) at typical (103.8 at slow, 106.8 at fast),
the same in both states. Over the filter's bandwidth, as the noise at the filter node from
100 Hz to 100 MHz over the channel's gain of 4, it is 23.0 uV rms at typical (20.3 at slow,
27.7 at fast). Half of that rms lies below 1 kHz, as 1/f noise of the level shifter's fold sinks,
which the exchange chops in operation, so the static estimate is high there. The typical rms is
84 dB below the full-scale sine (0.35 V rms).

Model and long records
----------------------

The Verilog-A model ``model/channel.va`` (``doc/model.rst``) takes its parameters from the
blocks at each corner. Its records, made with ``make records`` on 2026-12-23 from the model at
each corner's fitted parameters of commit 8dd92db, are in ``doc/records/``:

- ``linearity.rst``: 40 amplitudes from 5 to 100 % of full scale at 20, 50 and 100 kHz. The
  linearity is at most 0.0046 % of the full-scale mean against the specification's 0.5 %.
- ``frequency.rst``: mean-output error from 10 to 200 kHz at full scale, from -0.141 to
  +0.043 % over the three corners.
- ``body_range.rst``: the body range with the source at 800 uA, sensed peaks of 40 to 656 mV,
  errors from -0.040 to +0.349 %.

The fitted parameters and the agreement at each corner are in the table above. At full scale
the model lies within 0.08 % of the full-scale mean of the transistors, against the 0.3 % of
model_agreement. Below 10 % of full scale its error differs from the transistors' by up to
0.16 % of the reading (``doc/model.rst``).

Plots
-----

``make plots`` draws these from the runs named in each caption.

.. image:: plots/waveforms.png

Output and filter node at full scale and 50 kHz, typical, transistors.

.. image:: plots/mean_output.png

.. image:: plots/linearity.png

Mean output and its error against amplitude at 50 kHz, model at each corner's fit.

.. image:: plots/frequency.png

Mean-output error against frequency, model at each corner's fit.

.. image:: plots/seeds.png

Mean-output error at 50 kHz over the 30 mismatch seeds at each corner, transistors, from the
clean-clone CI run of commit 8dd92db.

.. image:: plots/level_shifter.png

The level shifter's layout, about 369 um by 508 um (0.187 mm2 with its bounding box).

Not covered
-----------

- Supply rejection, input impedance over frequency and start-up time are not characterised.
- The noise is a static estimate, as above.
- The channel has no power-down.
