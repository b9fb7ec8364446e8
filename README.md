# Kokra

Kokra is the detector channel of a bioimpedance body-composition chip in IHP SG13G2. It takes the
differential voltage sensed across a body segment at 20, 50 or 100 kHz and returns a
ground-referenced, full-wave rectified signal whose mean is four times the mean sensed magnitude.
A gain stage doubles the difference, a comparator finds its sign, a mux swaps the pair so that
`a` always holds the larger side, and a differential difference amplifier (DDA) turns
2(a - b) into an output referred to vss. The level shifter exchanges its matched current sources
and its feedback pair on every comparator decision, so that most of its offset cancels in the
mean output of an untrimmed part. A preamplifier ahead of the comparator keeps the point at
which the channel swaps within about 1 mV of the zero crossing, so that small signals keep their
accuracy over mismatch. The whole channel runs on one 3.0 to 3.6 V supply with
sg13_hv devices, rppd resistors and cap_cmim capacitors.

```
 inp ─┬───►┌──────────────┐ outp  ┌────────────┐ a   ┌───────────────┐
      │    │ gain_stage   ├──────►│ swap_mux   ├────►│ level_shifter ├──► out ──[100k]──┬── filter
 inn ─┼─┬─►│ 2 op-amps    │ outn  │ 4 TGs      │ b   │ DDA, exchange │                [100p]
      │ │  │ Ad 2, Acm 1  ├──────►│            ├────►│ out = 2(a - b)│                  │
      │ │  └──────────────┘       └─────▲──────┘     └───────▲───────┘                 vss
      │ │                               │ sel, selb          │
      └─┴──►┌────────────┐              │                    │
            │ comparator ├──────────────┴────────────────────┘
            └────────────┘     bias: beta multiplier with start-up, a 10 uA sink to every block
```

## Results

Every figure below is from the clean-clone CI run of commit 8ca9420 on 2026-12-24 (`.ci/run`
with an empty HOME, `signoff run` on `signoff/kokra.toml` and `signoff/level_shifter.toml`),
which ended SIGNOFF PASS on both. The level
shifter is its extracted layout (capacitance only) in every row. The other cells are schematics
with estimated wire loads. model_agreement compares the Verilog-A model, fitted at each corner
from those blocks, with the transistors. The limits are the specification's, except the project
rows after model_agreement, which hold the block targets that the channel rows rest on. Where a
row runs several conditions, the worst is given. Mismatch rows give mean less and plus three
sigma over seeds 1 to 30. The datasheet (`doc/datasheet.rst`) has every condition of every row.

| Row | Bench figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|---|
| mean_error_typical | rectify.mean_error_pct, 0.5 V at 20, 50, 100 kHz | ±2 % | 0.150 % |  |  |
| mean_error | same | ±2 % | 0.150 % | 0.187 % | 0.139 % |
| mean_error_stretch | same | ±1 % (stretch) | 0.150 % | 0.187 % | 0.139 % |
| mean_error_mismatch | rectify.mean_error_pct, 0.5 V at 50 kHz, 30 seeds | ±2 % | -0.240 to 0.436 % | -0.211 to 0.467 % | -0.255 to 0.422 % |
| mean_error_mismatch_stretch | same | ±1 % (stretch) | -0.240 to 0.436 % | -0.211 to 0.467 % | -0.255 to 0.422 % |
| linearity | linearity.linearity_pct, 5 to 100 % of full scale | 0.5 % max | 0.0065 % | 0.0067 % | 0.0091 % |
| zero_input | zero_input.out_mv, mean + 3 sigma of 30 seeds | 40 mV max | -3.78 to 16 mV |  |  |
| swing_peak | rectify.out_peak_v, 0.65 V at 20 kHz | 2.55 V min |  | 2.601 V |  |
| swing_floor | rectify.out_min_v, 0.65 V at 20 kHz | 0.1 V max |  | 0.052 V |  |
| swing_mean_error | rectify.mean_error_pct, 0.65 V at 20 kHz | ±2 % |  | 0.062 % |  |
| comparator_delay | comparator.delay_ns, 10 mV overdrive | 50 ns max | 25.4 ns | 26.7 ns | 24.3 ns |
| shifter_phase_margin | shifter_loop.pm_deg, lowest of out at 0.1, 1.3, 2.6 V | 55 deg min | 65.5 deg | 72.1 deg | 59.0 deg |
| gain_phase_margin | gain_loop.pm_deg, worse of common and differential mode | 55 deg min | 66.6 deg | 71.0 deg | 61.8 deg |
| bias_startup | startup.iref_ua, ramps of 1 us and 1 ms | 5 uA min | 10.4 uA | 8.58 uA | 13.3 uA |
| power | rectify.power_mw, 0.5 V at 20, 50, 100 kHz | 5 mW max | 3.19 mW |  |  |
| model_agreement | model.agreement_pct, 0.5 V at 50 kHz | 0.3 % max | 0.062 % | 0.079 % | 0.070 % |
| shifter_gain_error | shifter_dc.gain_err_1v3_pct, worse select state | ±0.3 % | 0.011 % | 0.042 % | -0.0092 % |
| shifter_full_steering | shifter_dc.irs_v | 1.8 V min | 2.274 V | 2.052 V | 2.628 V |
| shifter_residue | shifter_dc.residue_mv, 30 seeds | ±1.8 mV | -0.386 to 0.456 mV | -0.393 to 0.458 mV | -0.315 to 0.516 mV |
| body_range | rectify.mean_error_pct, 40 mV at 50 kHz, 50 and 820 ohm, 0.1 and 1 nF | ±2 % | 0.284 % | 0.270 % | 0.521 % |
| comparator_edge | comparator.edge_ns, 10 to 90 % of sel and selb | 5 ns max | 0.993 ns | 1.22 ns | 0.881 ns |
| opamp_gain | opamp.a0_db | 70 dB min | 81.6 dB | 82.2 dB | 80.5 dB |
| opamp_bandwidth | opamp.ugb_mhz | 10 MHz min | 15.52 MHz | 17.17 MHz | 14.09 MHz |
| gain_stage_gain | model_fit.fit_ad, fitted gain-stage gain | 1.996 to 2.004 | 1.99969 V/V | 1.99970 V/V | 1.99966 V/V |
| shifter_bandwidth | model_fit.fit_fls_mhz, fitted level-shifter bandwidth | 2 MHz min | 3.78 MHz | 2.51 MHz | 5.41 MHz |
| body_range_mismatch | rectify.mean_error_pct, 40 mV at 50 kHz, 50 ohm and 1 nF, 30 seeds | ±2 % | -0.590 to 1.27 % | -0.618 to 1.27 % | -0.325 to 1.48 % |
| body_range_mismatch_stretch | same | ±1 % (stretch) | -0.590 to 1.27 % | -0.618 to 1.27 % | -0.325 to 1.48 % |
| comparator_offset | comparator_offset.offset_mv, 30 seeds | ±2.1 mV | -1.24 to 1.25 mV | -1.15 to 1.16 mV | -1.41 to 1.4 mV |
| exchange_path | rectify.exchange_path_pct, 25 mV at 20 kHz, 50 ohm and 1 nF | 20 % max | 4.99 % | 4.95 % | 5.36 % |
| exchange_skew | exchange_skew.exchange_path_pct, 4 ns skew both ways | 20 % max | 5.82 % | 6.31 % | 5.39 % |
| level_shifter: shifter_gain_error | shifter_alone.gain_err_1v3_pct, cell alone | ±0.3 % | 0.0091 % | 0.059 % | -0.020 % |

Corners: typical is tt at 3.3 V and 27 C, slow is ss at 3.0 V and 0 C with slow resistors and
capacitors, fast is ff at 3.6 V and 70 C with fast passives. Blank cells are corners that the row
does not name. The crossings of the ranges (slow and hot, fast at low supply, passives against
transistors) are in `doc/crossings.rst` (`make crossings`, last run on commit 8dd92db, before
the sink array's tie columns), where
every row holds. `signoff/level_shifter.toml` also passes DRC and LVS.
`signoff/pending` is empty: every binding row is met, and no part of the specification is left
to build.

At 40 mV peak, the smallest sensed peak of the body range, the swap offset that rectify reads at
the sel edges spans -0.87 to +0.60 mV over the 30 seeds at typical (sigma 0.35 mV), -0.81 to
+0.61 mV at slow and -0.99 to +0.58 mV at fast; the released comparator spread it from -14 to
+8 mV. The stretch row body_range_mismatch_stretch (±1 %) is missed at every corner. Its
spread comes from the unexchanged input devices and cascodes of the level shifter, and at fast
its mean alone is 0.58 % (`doc/offset_split.rst`).

The model's long records (`make records`, `doc/records/`, made on 2026-12-23 from the fits of
commit 8dd92db, before the sink array's tie columns, which moved the fitted level-shifter
bandwidth from 3.75 to 3.78 MHz at typical) hold the linearity over 40 amplitudes at 20, 50 and 100 kHz (at most 0.0046 % of
the full-scale mean), the mean error from 10 to 200 kHz (-0.141 to +0.043 %) and over the body
range with the source at 800 uA (-0.040 to +0.349 %). The noise is an estimate from .noise in each static select state
(`doc/records/noise.rst`, `make noise` on commit 8dd92db): 104.3 nV/sqrt(Hz) input-referred at
50 kHz and 23.0 uV rms over the filter's bandwidth at typical.

## Use

The kit must be under `PDK_ROOT` (default `/opt/pdk`). The tools are ngspice 45 with OSDI,
xschem, Magic, KLayout, OpenVAF, tclsh and GNU make, and `signoff`, the project's sign-off tool, which
must be installed for the checks to run. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

    make run            # netlists and draws the cells, runs the channel once at typical (about 80 s)
    make check          # netlists, layout, latch-up check, model, Tcl tests, then signoff run on every configuration
    make latchup        # LU.b on every part of each N+ region of the drawn level shifter
    make records        # the model's long records at each corner's fit (doc/records/)
    make noise          # .noise estimate in each select state at every corner (doc/records/noise.rst)
    make datasheet-table  # the datasheet's electrical table from the last run of each configuration
    make plots          # the datasheet's PNGs (installs Debian's gnuplot-nox where gnuplot is missing)
    make crossings      # every block's bench at the crossings of the ranges, once (doc/crossings.rst)
    make offset-split   # level-shifter offset by device group over 30 seeds (doc/offset_split.rst)
    make offset-split-small  # the same split of the mean error at 40 mV peak (doc/offset_split.rst)
    make edges          # level-shifter nodes after each select edge, channel at 100 kHz
    make pictures       # each schematic and symbol as a PNG under doc/cells/ (installs librsvg2-bin)

`make run` is the first thing to try: one channel run at full scale and 50 kHz on the extracted
level shifter (`benches/main.toml`, one measured period, 79 s on this machine on 2026-12-24), which
prints the mean error, the output peak and minimum, the supply power, the swap offset and the
exchange paths. `make check` is the
test command that CI (`.ci/run`) calls after installing what is missing. The records, noise,
table, plots and pictures are outside CI. `make plots` reads the records, a finished
`signoff run` of `signoff/kokra.toml` for the seeds, and the GDS for the layout picture, which
`$PYTHON_EXE` draws with the klayout module.

## Cells

Leaf cells are xschem schematics in `cells/`, each with its symbol (`cells/NAME.sym`, pins in the
order of the `.subckt` line), netlisted into `build/xschem/` by `make netlist`. The two levels
above are SPICE in `spice/`. The level shifter is also drawn: `make layout` runs
`layout/level_shifter.tcl` in Magic and writes `build/layout/level_shifter.gds`, and every row of
`signoff/kokra.toml` simulates its extracted netlist (capacitance only). The pictures below are
made by `make pictures` from the committed sheets.

| Cell | View | Ports |
|---|---|---|
| opamp | xschem | vdd vss inp inn out ibias |
| comparator | xschem | vdd vss inp inn sel selb ibias |
| swap_mux | xschem | vdd vss inp inn sel selb a b |
| level_shifter | xschem, Magic layout | vdd vss a b out ibias sel selb |
| bias | xschem | vdd vss ibias_gainp ibias_gainn ibias_comparator ibias_shifter |
| gain_stage | SPICE | vdd vss inp inn outp outn ibias_p ibias_n |
| channel | SPICE | vdd vss inp inn out |

- **opamp**: PMOS-input two-stage Miller amplifier, 200 uA, 3 pF with a 3.1 kohm zero resistor.
- **comparator**: a two-stage preamplifier (PMOS pairs of 200 um by 3 um and 40 um by 1 um, each
  on 25 kohm rppd loads, gain about 40 in all) ahead of the two-stage open-loop comparator
  (PMOS pair, NMOS mirror and gain stage, inverters that drive sel and selb rail to rail with a
  transmission gate matching the two paths). Its offset is 0.4 mV sigma and its delay 25 ns at
  10 mV overdrive. In the channel it compares the gain stage's inputs, which the mux cannot
  disturb (`doc/notes/select_chatter.rst`).
- **swap_mux**: four transmission gates of 10 um NMOS and PMOS.
- **level_shifter**: two PMOS pairs of 800 um by 4 um devices with 40 uA split tails and a
  54 kohm rppd between each pair's sources, each input device in its own n-well tied to its
  source, folded into NMOS cascodes at about 0.23 V, a PMOS common-source output stage and a
  divider of four 20 kohm units. The fold sinks, the signal pair's tails and the loads are
  exchanged between the two sides on every decision, and the feedback pair trades its gates
  and drains, through interlocked drivers inside the cell that keep a path for every source
  whatever the skew of sel and selb (`doc/offset_cancellation.rst`). A start-up charges the fold
  sinks' gate line after power-up (`doc/notes/fold_start.rst`).
- **bias**: NMOS beta multiplier with a 10 kohm rppd, a start-up injector and four 10 uA sinks.
- **gain_stage**: the two op-amps with Rf of one 20 kohm rppd unit and Rg = 2 Rf of two.

opamp, with its symbol:

![opamp](doc/cells/opamp.png) ![opamp symbol](doc/cells/opamp_symbol.png)

comparator:

![comparator](doc/cells/comparator.png) ![comparator symbol](doc/cells/comparator_symbol.png)

swap_mux:

![swap_mux](doc/cells/swap_mux.png) ![swap_mux symbol](doc/cells/swap_mux_symbol.png)

level_shifter:

![level_shifter](doc/cells/level_shifter.png)
![level_shifter symbol](doc/cells/level_shifter_symbol.png)

bias:

![bias](doc/cells/bias.png) ![bias symbol](doc/cells/bias_symbol.png)

The kit's rppd symbol prints its resistance as the unevaluated formula of its value attribute in
this xschem (3.4.7), so each resistor carries that text beside its size reason.

## Layout

The level shifter is one Magic Tcl script that draws three groups with the kit's device
generators and wires them in a top cell (about 369 um by 508 um). The input devices form two
common-centroid quads of half devices of eight 4 um fingers, each half in its own n-well tied to
its source, beside the interdigitated Rs strips. The halves have no dummy fingers, since a well
of ten 4 um fingers is too wide for the kit's latch-up rule to the ring tie; every half has the
same edges. The tails and the bias mirror are twenty interdigitated fingers, the
fold sinks twenty more with their references, and the divider is four unit strips in common
centroid between two dummies. The fold sink units are 110 um tall, so each of the 21 gaps of
their array holds a substrate tie column joined to the ring (`doc/notes/sink_ties.rst`). The
exchange switches sit beside the nodes they serve, and the exchange drivers' cross lines run
between vss shields. The cell passes DRC and LVS in `signoff/level_shifter.toml`, which also
holds its gain at every corner on the extracted netlist, with the reference current from the
bench.

The kit's deck judges its latch-up rule LU.b (every part of N+ Activ outside an n-well within
20 um of a substrate tie) by whole N+ regions, and passes a region once any part of it is within
reach. `make latchup`, which `make check` runs, holds the rule for every part of each region
(`layout/latchup.drc`, KLayout) and fails on any marker. The level shifter has none.

## Benches

Decks are in `benches/` and take their models, corner and supply from signoff. The channel
testbench (`benches/channel_tb.spice`) drives a floating sine current into 1 kohm electrodes and an
820 ohm, 1 nF body held at 1.0 V through 1 Mohm per side, and loads the output with 100 kohm and
100 pF. The source amplitude is computed from the requested sensed peak and printed as
src_peak_ua. The source runs from the start of the run, so that the comparator never waits
balanced at zero input for it (`doc/notes/source_start.rst`). Every bench runs with a charge
tolerance of 1e-15 C (`doc/notes/timestep_ce_p.rst`) and a 1e12 ohm shunt on every node
(`doc/notes/comparator_dc.rst`).

The exchange paths (`benches/exchange_paths.spice`) judge each exchanged drain (tails, sinks,
fold loads, feedback drains) by how far it leaves the span of the two nodes its switches join it
to, in % of its room toward its own rail, and the feedback pair's gates by how well they hold
+-fb through the overlap. A source that loses its path drifts toward its rail.

| Bench | What it runs |
|---|---|
| rectify | channel, one settling period and two measured periods; also the swap offset (inp - inn at the sel edges) and the exchange paths |
| linearity | channel at seven amplitudes, line fit by `scripts/linearity_post.tcl` |
| zero_input | channel without signal, 30 mismatch seeds |
| comparator | comparator loaded by the mux and the level shifter, 10 mV overdrive steps |
| comparator_offset | the same comparator and load on a slow triangle, offset from both trip points, 30 seeds |
| exchange_skew | level shifter with its bias, sel and selb skewed by 4 ns both ways on four exchanges |
| shifter_loop | level shifter broken at the feedback gate, three output levels, by `scripts/shifter_loop.tcl` |
| gain_loop | both op-amp loops broken at once, common and differential mode |
| startup | bias block after supply ramps of 1 us and 1 ms |
| shifter_dc | level shifter transfer in both select states, offset residue, full-steering voltage |
| shifter_alone | the same transfer on the level shifter alone, for `signoff/level_shifter.toml` |
| opamp | op-amp open-loop gain, bandwidth and follower step |
| model, model_fit | the model's fit from the blocks and its agreement with the channel, by `scripts/model.tcl` (`doc/model.rst`) |
| shifter_headroom, exchange_edges | outside CI, in `benches/crossings.toml` |
| noise, waveforms | outside CI, in `benches/datasheet.toml` |
| channel | the rectify deck once, for `make run`, in `benches/main.toml` |

Six planted faults (`tests/faults/`) are [[fault]] entries: the bias start-up injector left
out, caught by bias_startup at the 1 us ramp; one Rg unit of the gain stage left out, caught by
mean_error_typical; one Rf strip of the gain stage 10 um short, which moves the model's fitted
gain to 1.983 and is caught by gain_stage_gain while every channel row passes it; the second
NAND input of exchange state A wired to its own sense line in the schematic and the layout,
caught by exchange_skew; the well tie of one input half left off in the layout, caught by
LVS in `signoff/level_shifter.toml`; and the sink array drawn without its tie columns, caught
by `make latchup` in the same configuration.
The Tcl measurement and fitting code has its own tests (`make test`).

## Model

`model/channel.va` is the channel in Verilog-A: a gain of two with its bandwidth, a tanh sign
with a first-order lag, the swap, and the level shifter as a gain with an offset in each
exchange state, a soft floor and one pole. The model bench fits it from block runs at each
corner and compares it with the transistors at full scale and 50 kHz (`doc/model.rst`).

## CI time

A whole `.ci/run` on a clean clone with an empty HOME (commit 8ca9420, 2026-12-24) took 61
minutes 11 seconds of wall time on 8 cores and 413 minutes of CPU, nearly all of it ngspice.
That misses both aims, 30 minutes on 8 cores and 180 CPU-minutes. The machine ran ngspice about
2.2 times slower that day than on 2026-12-23, when the run of 8dd92db took 23 minutes 51 seconds
and 162 CPU-minutes: `make run` took 76 s on 096460e and 79 s on 8ca9420 side by side on
2026-12-24, against 32 to 36 s on 2026-12-23, so the tie columns add about 4 %.

In the run of 8dd92db the 205 rectify runs took 106 of the 162 CPU-minutes, 180 of them the
mismatch seeds of the two seeded rows at 0.5 V and at 40 mV, and the 90 seeds each of
comparator_offset and shifter_residue and the 30 of zero_input most of the rest. In the run of
8ca9420 the six faults took about 11 minutes of wall time. The runs are independent, so on 2
cores we expect about 85 minutes at the speed of 2026-12-23 and about 210 minutes at that of
2026-12-24, the latter over the 120 minutes that such a machine gives one CI run.
