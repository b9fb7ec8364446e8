.. Written by scripts/datasheet_table.tcl from the clean-clone CI run of commit 8dd92db (.ci/run, signoff run on each configuration)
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
     - 0.049542
     - 
     - 
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.079471
     - 
     - 
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.14986
     - 
     - 
     - transistors
   * - mean_error
     - ±2.0 %
     - 20 kHz
     - 0.049542
     - 0.076915
     - 0.033399
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.079471
     - 0.10763
     - 0.064404
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.14986
     - 0.1861
     - 0.13775
     - transistors
   * - mean_error_stretch
     - ±1.0 % (stretch)
     - 20 kHz
     - 0.049542
     - 0.076915
     - 0.033399
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.079471
     - 0.10763
     - 0.064404
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.14986
     - 0.1861
     - 0.13775
     - transistors
   * - mean_error_mismatch
     - ±2.0 %
     - 50 kHz
     - 0.098077 ± 0.33835
     - 0.12741 ± 0.33857
     - 0.083408 ± 0.33807
     - transistors
   * - mean_error_mismatch_stretch
     - ±1.0 % (stretch)
     - 50 kHz
     - 0.098077 ± 0.33835
     - 0.12741 ± 0.33857
     - 0.083408 ± 0.33807
     - transistors
   * - linearity
     - at most 0.5 %
     - 
     - 0.0068
     - 0.0068
     - 0.0091
     - transistors
   * - zero_input
     - at most 40.0 mV
     - 
     - 6.1025 ± 9.879
     - 
     - 
     - transistors
   * - swing_peak
     - at least 2.55 V
     - 0.65 V, 20 kHz
     - 
     - 2.601
     - 
     - transistors
   * - swing_floor
     - at most 0.1 V
     - 0.65 V, 20 kHz
     - 
     - 0.051693
     - 
     - transistors
   * - swing_mean_error
     - ±2.0 %
     - 0.65 V, 20 kHz
     - 
     - 0.061551
     - 
     - transistors
   * - comparator_delay
     - at most 50.0 ns
     - 
     - 25.38
     - 26.705
     - 24.306
     - transistors
   * - shifter_phase_margin
     - at least 55.0 deg
     - 
     - 65.86
     - 72.4
     - 59.32
     - transistors
   * - gain_phase_margin
     - at least 55.0 deg
     - 
     - 66.64
     - 70.95
     - 61.74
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
     - 3.1838
     - 
     - 
     - transistors
   * - 
     - 
     - 50 kHz
     - 3.1858
     - 
     - 
     - transistors
   * - 
     - 
     - 100 kHz
     - 3.1905
     - 
     - 
     - transistors
   * - model_agreement
     - at most 0.3 %
     - 
     - 0.0602
     - 0.0771
     - 0.0686
     - model fit
   * - shifter_gain_error
     - ±0.3 %
     - 
     - 0.010883
     - 0.042271
     - -0.0092167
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
     - 0.03533 ± 0.4209
     - 0.0322 ± 0.4253
     - 0.10033 ± 0.41565
     - transistors
   * - body_range
     - ±2.0 %
     - 0.04 V, 0.1 nF, 50 kHz, 50 ohm
     - 0.28424
     - 0.27077
     - 0.52114
     - transistors
   * - 
     - 
     - 0.04 V, 0.1 nF, 50 kHz, 820 ohm
     - 0.28411
     - 0.27068
     - 0.52104
     - transistors
   * - 
     - 
     - 0.04 V, 1 nF, 50 kHz, 50 ohm
     - 0.28456
     - 0.26978
     - 0.52027
     - transistors
   * - 
     - 
     - 0.04 V, 1 nF, 50 kHz, 820 ohm
     - 0.28416
     - 0.27126
     - 0.52136
     - transistors
   * - comparator_edge
     - at most 5.0 ns
     - 
     - 0.993
     - 1.217
     - 0.881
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
     - 3.748
     - 2.484
     - 5.437
     - model fit
   * - body_range_mismatch
     - ±2.0 %
     - 0.04 V, 1 nF, 50 kHz, 50 ohm
     - 0.33951 ± 0.92833
     - 0.32731 ± 0.94474
     - 0.57998 ± 0.90433
     - transistors
   * - body_range_mismatch_stretch
     - ±1.0 % (stretch)
     - 0.04 V, 1 nF, 50 kHz, 50 ohm
     - 0.33951 ± 0.92833
     - 0.32731 ± 0.94474
     - 0.57998 ± 0.90433
     - transistors
   * - comparator_offset
     - ±2.1 mV
     - 
     - 0.0023797 ± 1.2445
     - 0.0071502 ± 1.1567
     - -0.0067516 ± 1.4071
     - transistors
   * - exchange_path
     - at most 20.0 %
     - 0.025 V, 1 nF, 20 kHz, 50 ohm
     - 4.933
     - 4.9185
     - 5.3201
     - transistors
   * - exchange_skew
     - at most 20.0 %
     - 
     - 5.7955
     - 6.2907
     - 5.3605
     - transistors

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
     - 7.436
     - 5.992
     - 9.406
   * - fit_vc_mv
     - -0.0052
     - -0.0024
     - -0.0091
   * - fit_wc_uv
     - 0.034
     - 0.027
     - 0.050
   * - fit_tc_ns
     - 36.238
     - 37.323
     - 34.712
   * - fit_gls
     - 2.000343
     - 2.000997
     - 1.999897
   * - fit_vosa_mv
     - 0.0755
     - 0.0530
     - 0.1577
   * - fit_vosb_mv
     - 0.0755
     - 0.0526
     - 0.1577
   * - fit_floor_mv
     - 2.053
     - 1.827
     - 2.445
   * - fit_knee_mv
     - 0.716
     - 0.089
     - 3.389
   * - fit_fls_mhz
     - 3.748
     - 2.484
     - 5.437
   * - agreement_pct
     - 0.0602
     - 0.0771
     - 0.0686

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
     - 0.0090792
     - 0.0585
     - -0.0197
     - extracted, alone

