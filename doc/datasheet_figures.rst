.. Written by scripts/datasheet_table.tcl from signoff run --release
   on 2026-12-23. Do not edit by hand.

kokra
~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Condition
     - typical
     - slow
     - fast
     - From
   * - mean_error_typical
     - ±2.0 %
     - 20 kHz
     - 0.03058
     - 
     - 
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.026716
     - 
     - 
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.019782
     - 
     - 
     - transistors
   * - mean_error
     - ±2.0 %
     - 20 kHz
     - 0.03058
     - 0.056747
     - 0.012559
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.026716
     - 0.051528
     - 0.010125
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.019782
     - 0.038533
     - 0.005937
     - transistors
   * - mean_error_stretch
     - ±1.0 % (stretch)
     - 20 kHz
     - 0.03058
     - 0.056747
     - 0.012559
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.026716
     - 0.051528
     - 0.010125
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.019782
     - 0.038533
     - 0.005937
     - transistors
   * - mean_error_mismatch
     - ±2.0 %
     - 50 kHz
     - 0.02097 ± 0.3296
     - 0.045839 ± 0.33421
     - 0.0040588 ± 0.32729
     - transistors
   * - mean_error_mismatch_stretch
     - ±1.0 % (stretch)
     - 50 kHz
     - 0.02097 ± 0.3296
     - 0.045839 ± 0.33421
     - 0.0040588 ± 0.32729
     - transistors
   * - linearity
     - at most 0.5 %
     - 
     - 0.0055
     - 0.0046
     - 0.0095
     - transistors
   * - zero_input
     - at most 40.0 mV
     - 
     - 9.1647 ± 8.1951
     - 
     - 
     - transistors
   * - swing_peak
     - at least 2.55 V
     - 0.65 V, 20 kHz
     - 
     - 2.6005
     - 
     - transistors
   * - swing_floor
     - at most 0.1 V
     - 0.65 V, 20 kHz
     - 
     - 0.034949
     - 
     - transistors
   * - swing_mean_error
     - ±2.0 %
     - 0.65 V, 20 kHz
     - 
     - 0.039582
     - 
     - transistors
   * - comparator_delay
     - at most 50.0 ns
     - 
     - 12.009
     - 11.844
     - 12.527
     - transistors
   * - shifter_phase_margin
     - at least 55.0 deg
     - 
     - 80.64
     - 85.67
     - 74.81
     - transistors
   * - gain_phase_margin
     - at least 55.0 deg
     - 
     - 68.14
     - 72.34
     - 63.37
     - transistors
   * - bias_startup
     - at least 5.0 uA
     - ramp 1 us
     - 10.416
     - 8.5847
     - 13.263
     - transistors
   * - 
     - 
     - ramp 1000 us
     - 10.416
     - 8.5847
     - 13.263
     - transistors
   * - power
     - at most 5.0 mW
     - 20 kHz
     - 2.7595
     - 
     - 
     - transistors
   * - 
     - 
     - 50 kHz
     - 2.7606
     - 
     - 
     - transistors
   * - 
     - 
     - 100 kHz
     - 2.7635
     - 
     - 
     - transistors
   * - model_agreement
     - at most 0.3 %
     - 
     - 0.0345
     - 0.0385
     - 0.0143
     - model fit
   * - shifter_gain_error
     - ±0.3 %
     - 
     - 0.0014667
     - 0.029225
     - -0.019217
     - transistors
   * - shifter_full_steering
     - at least 1.8 V
     - 
     - 2.2737
     - 2.0524
     - 2.6283
     - transistors
   * - shifter_residue
     - ±1.8 mV
     - 
     - 0.10953 ± 0.59728
     - 0.10252 ± 0.60877
     - 0.17975 ± 0.58769
     - transistors
   * - body_range
     - ±2.0 %
     - 0.04 V, 0.1 nF, 50 kHz, 50 ohm
     - 0.15266
     - 0.090412
     - 0.40936
     - transistors
   * - 
     - 
     - 0.04 V, 0.1 nF, 50 kHz, 820 ohm
     - 0.15318
     - 0.088036
     - 0.41345
     - transistors
   * - 
     - 
     - 0.04 V, 1 nF, 50 kHz, 50 ohm
     - 0.15594
     - 0.092727
     - 0.40995
     - transistors
   * - 
     - 
     - 0.04 V, 1 nF, 50 kHz, 820 ohm
     - 0.16478
     - 0.10377
     - 0.41712
     - transistors
   * - comparator_edge
     - at most 5.0 ns
     - 
     - 1.6261
     - 1.7852
     - 1.5766
     - transistors
   * - opamp_gain
     - at least 70.0 dB
     - 
     - 81.564
     - 82.16
     - 80.512
     - transistors
   * - opamp_bandwidth
     - at least 10.0 MHz
     - 
     - 15.521
     - 17.17
     - 14.095
     - transistors
   * - gain_stage_gain
     - 1.996 to 2.004 V/V
     - 
     - 1.9997
     - 1.9997
     - 1.9997
     - model fit
   * - shifter_bandwidth
     - at least 2.0 MHz
     - 
     - 3.098
     - 2.366
     - 4.234
     - model fit

Fitted model parameters
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - fit_ad
     - 1.999686
     - 1.999703
     - 1.999659
   * - fit_fg_mhz
     - 7.295
     - 5.893
     - 9.207
   * - fit_vc_mv
     - -0.2492
     - -0.1293
     - -0.4035
   * - fit_wc_uv
     - 1.103
     - 0.692
     - 2.029
   * - fit_tc_ns
     - 14.784
     - 16.708
     - 13.007
   * - fit_gls
     - 2.000121
     - 2.000724
     - 1.999662
   * - fit_vosa_mv
     - 0.0977
     - 0.0733
     - 0.1839
   * - fit_vosb_mv
     - 0.0977
     - 0.0733
     - 0.1839
   * - fit_floor_mv
     - 2.052
     - 1.827
     - 2.445
   * - fit_knee_mv
     - 0.904
     - 0.293
     - 3.525
   * - fit_fls_mhz
     - 3.098
     - 2.366
     - 4.234
   * - agreement_pct
     - 0.0345
     - 0.0385
     - 0.0143

level_shifter
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Condition
     - typical
     - slow
     - fast
     - From
   * - shifter_gain_error
     - ±0.3 %
     - 
     - -0.0001375
     - 0.042404
     - -0.031183
     - extracted, alone

