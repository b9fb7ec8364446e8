.. Written by make crossings (scripts/crossings_table.tcl) from signoff sim runs
   on 2026-12-22. Do not edit by hand.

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
     - 0.056747
     - 0.075057
     - 0.085961
     - -0.022599
     - not run
   * - Mean-output error at 0.5 V peak, 20, 50 and 100 kHz, extracted core, every corner
     - at least -2, at most 2 %
     - 0.056747
     - 0.075057
     - 0.085961
     - -0.022599
     - not run
   * - Mean-output error at 0.5 V peak, 20, 50 and 100 kHz, every corner (stretch)
     - at least -1, at most 1 %
     - 0.056747
     - 0.075057
     - 0.085961
     - -0.022599
     - not run
   * - Output peak at 0.65 V peak input, 20 kHz, slow corner at 3.0 V and 0 C
     - at least 2.55 V
     - 2.6005
     - 2.6008
     - 2.6012
     - 2.5992
     - not run
   * - Output minimum at 0.65 V peak input, 20 kHz, slow corner at 3.0 V and 0 C
     - at most 0.1 V
     - 0.034949
     - 0.033988
     - 0.038058
     - 0.024465
     - not run
   * - Mean-output error at 0.65 V peak input, 20 kHz, slow corner at 3.0 V and 0 C
     - at least -2, at most 2 %
     - 0.039582
     - 0.051714
     - 0.06288
     - -0.015913
     - not run
   * - Comparator delay, 10 mV overdrive, worse of both edges, loaded by the mux
     - at most 50 ns
     - 11.844
     - 12.122
     - 12.584
     - 11.763
     - not run
   * - Level-shifter loop phase margin with its feedback divider and output load
     - at least 55 deg
     - 85.67
     - 74.89
     - 75.19
     - 85.71
     - not run
   * - Gain-stage op-amp loop phase margin in the instrumentation pair, worse of common and differential mode
     - at least 55 deg
     - 72.34
     - 63.21
     - 64.39
     - 71.31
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
     - 2.0764
     - 3.1215
     - 3.2412
     - 2.4809
     - not run
   * - Level-shifter gain error of out/2(a - b) at 1.3 V differential about 1.0 V
     - at least -0.3, at most 0.3 %
     - 0.029225
     - 0.029092
     - 0.041754
     - -0.020829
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
     - 0.10377
     - 0.27479
     - 0.24075
     - 0.16122
     - not run
   * - Select line 10 to 90 % edge, worse of sel and selb, loaded by the mux and the level shifter
     - at most 5 ns
     - 1.7852
     - 1.6968
     - 2.0054
     - 1.4051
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
   * - Tail Vds - Vdsat, lowest of the four tails, sel high
     - at least 0.1 V
     - not run
     - not run
     - not run
     - not run
     - 0.33587
   * - Tail Vds - Vdsat, lowest of the four tails, selb high
     - at least 0.1 V
     - not run
     - not run
     - not run
     - not run
     - 0.33587
   * - Fold sink Vds - Vdsat, lower of the two sinks
     - at least 0 V
     - not run
     - not run
     - not run
     - not run
     - 0.050777
   * - Fold load Vds - Vdsat, lower of the two loads
     - at least 0 V
     - not run
     - not run
     - not run
     - not run
     - 0.16813
   * - Drop across the tail switch into s1, a up to 1.65 V
     - at most 10 mV
     - not run
     - not run
     - not run
     - not run
     - 9.2165
   * - Drop across a fold sink switch
     - at most 10 mV
     - not run
     - not run
     - not run
     - not run
     - 6.5446
   * - Drop across a feedback-pair drain switch
     - at most 10 mV
     - not run
     - not run
     - not run
     - not run
     - 4.6516
