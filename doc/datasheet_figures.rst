.. Written by scripts/datasheet_table.tcl from the clean-clone CI run of commit 8ca9420 (.ci/run, signoff run on each configuration)
   on 2026-12-24. Do not edit by hand.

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
     - 0.049611
     - 
     - 
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.07974
     - 
     - 
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.15048
     - 
     - 
     - transistors
   * - mean_error
     - ±2.0 %
     - 20 kHz
     - 0.049611
     - 0.076954
     - 0.033536
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.07974
     - 0.10791
     - 0.064508
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.15048
     - 0.18714
     - 0.13859
     - transistors
   * - mean_error_stretch
     - ±1.0 % (stretch)
     - 20 kHz
     - 0.049611
     - 0.076954
     - 0.033536
     - transistors
   * - 
     - 
     - 50 kHz
     - 0.07974
     - 0.10791
     - 0.064508
     - transistors
   * - 
     - 
     - 100 kHz
     - 0.15048
     - 0.18714
     - 0.13859
     - transistors
   * - mean_error_mismatch
     - ±2.0 %
     - 50 kHz
     - 0.098214 ± 0.33822
     - 0.12789 ± 0.33886
     - 0.08366 ± 0.33821
     - transistors
   * - mean_error_mismatch_stretch
     - ±1.0 % (stretch)
     - 50 kHz
     - 0.098214 ± 0.33822
     - 0.12789 ± 0.33886
     - 0.08366 ± 0.33821
     - transistors
   * - linearity
     - at most 0.5 %
     - 
     - 0.0065
     - 0.0067
     - 0.0091
     - transistors
   * - zero_input
     - at most 40.0 mV
     - 
     - 6.1026 ± 9.8787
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
     - 0.051845
     - 
     - transistors
   * - swing_mean_error
     - ±2.0 %
     - 0.65 V, 20 kHz
     - 
     - 0.061616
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
     - 65.51
     - 72.08
     - 58.97
     - transistors
   * - gain_phase_margin
     - at least 55.0 deg
     - 
     - 66.64
     - 70.95
     - 61.75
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
     - 0.062
     - 0.0788
     - 0.0702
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
     - 0.28332
     - 0.27003
     - 0.52005
     - transistors
   * - 
     - 
     - 0.04 V, 0.1 nF, 50 kHz, 820 ohm
     - 0.28379
     - 0.2697
     - 0.51997
     - transistors
   * - 
     - 
     - 0.04 V, 1 nF, 50 kHz, 50 ohm
     - 0.28364
     - 0.269
     - 0.52053
     - transistors
   * - 
     - 
     - 0.04 V, 1 nF, 50 kHz, 820 ohm
     - 0.28422
     - 0.27002
     - 0.52024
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
     - 3.775
     - 2.508
     - 5.411
     - model fit
   * - body_range_mismatch
     - ±2.0 %
     - 0.04 V, 1 nF, 50 kHz, 50 ohm
     - 0.33858 ± 0.92829
     - 0.32689 ± 0.94512
     - 0.57905 ± 0.904
     - transistors
   * - body_range_mismatch_stretch
     - ±1.0 % (stretch)
     - 0.04 V, 1 nF, 50 kHz, 50 ohm
     - 0.33858 ± 0.92829
     - 0.32689 ± 0.94512
     - 0.57905 ± 0.904
     - transistors
   * - comparator_offset
     - ±2.1 mV
     - 
     - 0.0023731 ± 1.2445
     - 0.0071502 ± 1.1567
     - -0.0067483 ± 1.4071
     - transistors
   * - exchange_path
     - at most 20.0 %
     - 0.025 V, 1 nF, 20 kHz, 50 ohm
     - 4.9866
     - 4.9528
     - 5.3567
     - transistors
   * - exchange_skew
     - at most 20.0 %
     - 
     - 5.8189
     - 6.3137
     - 5.3917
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
     - 3.775
     - 2.508
     - 5.411
   * - agreement_pct
     - 0.0620
     - 0.0788
     - 0.0702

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

