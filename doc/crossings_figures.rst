.. Written by make crossings (scripts/crossings_table.tcl) from signoff sim runs
   on 2026-12-23. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_3v0_0c_slowpass
     - ff_3v0_70c_fastpass
     - ss_3v0_70c_fastpass
     - ff_3v6_0c_slowpass
     - headroom
   * - Mean-output error at 0.5 V peak, 20, 50 and 100 kHz, typical corner
     - at least -2, at most 2 %
     - 0.1861
     - 0.2038
     - 0.22111
     - 0.12141
     - not run
   * - Mean-output error at 0.5 V peak, 20, 50 and 100 kHz, extracted core, every corner
     - at least -2, at most 2 %
     - 0.1861
     - 0.2038
     - 0.22111
     - 0.12141
     - not run
   * - Mean-output error at 0.5 V peak, 20, 50 and 100 kHz, every corner (stretch)
     - at least -1, at most 1 %
     - 0.1861
     - 0.2038
     - 0.22111
     - 0.12141
     - not run
   * - Output peak at 0.65 V peak input, 20 kHz, slow corner at 3.0 V and 0 C
     - at least 2.55 V
     - 2.601
     - 2.6013
     - 2.6019
     - 2.5995
     - not run
   * - Output minimum at 0.65 V peak input, 20 kHz, slow corner at 3.0 V and 0 C
     - at most 0.1 V
     - 0.051693
     - 0.053458
     - 0.054742
     - 0.047107
     - not run
   * - Mean-output error at 0.65 V peak input, 20 kHz, slow corner at 3.0 V and 0 C
     - at least -2, at most 2 %
     - 0.061551
     - 0.073348
     - 0.092844
     - 0.0032221
     - not run
   * - Comparator delay, 10 mV overdrive, worse of both edges, loaded by the mux
     - at most 50 ns
     - 26.705
     - 24.113
     - 23.183
     - 28.068
     - not run
   * - Level-shifter loop phase margin with its feedback divider and output load
     - at least 55 deg
     - 72.4
     - 59.5
     - 60.17
     - 71.17
     - not run
   * - Gain-stage op-amp loop phase margin in the instrumentation pair, worse of common and differential mode
     - at least 55 deg
     - 70.95
     - 61.52
     - 62.64
     - 70
     - not run
   * - Bias reference current after a supply ramp of 1 us and of 1 ms
     - at least 5 uA
     - 8.5847
     - 12.999
     - 13.522
     - 8.5143
     - not run
   * - Supply power at 0.5 V peak, 20, 50 and 100 kHz, 3.3 V, 27 C, typical corner
     - at most 5 mW
     - 2.3951
     - 3.6
     - 3.7349
     - 2.871
     - not run
   * - Level-shifter gain error of out/2(a - b) at 1.3 V differential about 1.0 V
     - at least -0.3, at most 0.3 %
     - 0.042271
     - 0.045604
     - 0.065883
     - -0.013817
     - not run
   * - Level-shifter full-steering voltage, tail current times Rs, with the bias block's current
     - at least 1.8 V
     - 2.0524
     - 2.5752
     - 2.6793
     - 2.0364
     - not run
   * - Mean-output error at 40 mV peak and 50 kHz over the body range (50 and 820 ohm, 0.1 and 1 nF), source at most 800 uA
     - at least -2, at most 2 %
     - 0.27126
     - 0.36261
     - 0.34517
     - 0.39727
     - not run
   * - Select line 10 to 90 % edge, worse of sel and selb, loaded by the mux and the level shifter
     - at most 5 ns
     - 1.217
     - 0.992
     - 1.299
     - 0.809
     - not run
   * - Op-amp open-loop DC gain at 1.0 V, loaded as in the gain stage
     - at least 70 dB
     - 82.16
     - 80.486
     - 80.763
     - 81.955
     - not run
   * - Op-amp unity-gain frequency, loaded as in the gain stage
     - at least 10 MHz
     - 17.17
     - 14.065
     - 13.423
     - 18.748
     - not run
   * - Largest drift of an exchanged drain from both of its nodes, in % of its room toward its rail, channel at 25 mV peak and 20 kHz
     - at most 20 %
     - 4.9185
     - 5.6753
     - 6.2608
     - 4.3377
     - not run
   * - Tail Vds - Vdsat, lowest of the four tails, sel high
     - at least 0.1 V
     - not run
     - not run
     - not run
     - not run
     - 0.27973
   * - Tail Vds - Vdsat, lowest of the four tails, selb high
     - at least 0.1 V
     - not run
     - not run
     - not run
     - not run
     - 0.27973
   * - Fold sink Vds - Vdsat, lower of the two sinks
     - at least 0 V
     - not run
     - not run
     - not run
     - not run
     - 0.054329
   * - Fold load Vds - Vdsat, lower of the two loads
     - at least 0 V
     - not run
     - not run
     - not run
     - not run
     - 0.16747
   * - Drop across the tail switch into s1, a up to 1.65 V
     - at most 10 mV
     - not run
     - not run
     - not run
     - not run
     - 8.3398
   * - Drop across a fold sink switch
     - at most 10 mV
     - not run
     - not run
     - not run
     - not run
     - 6.5543
   * - Drop across a feedback-pair drain switch
     - at most 10 mV
     - not run
     - not run
     - not run
     - not run
     - 4.6352
