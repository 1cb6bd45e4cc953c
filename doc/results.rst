.. Written by doc/tables.py from the last sign-off runs; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - sf_cold
     - fs_hot
     - Source
   * - bandwidth_hi
     - at least 25
     - kHz
     - 46.97
     - 38.7
     - 57.95
     - 47.59
     - 43.97
     - whole front end, extracted OTA
   * - phase_margin_hi
     - at least 50
     - deg
     - 71.9
     - 69.76
     - 70.24
     - 66.96
     - 70.02
     - whole front end, extracted OTA
   * - phase_margin_lo
     - at least 50
     - deg
     - 71.08
     - 66.79
     - 71.44
     - 62.82
     - 72.38
     - whole front end, extracted OTA
   * - wake_hi
     - at most 60
     - us
     - 40.88
     - 44.7
     - 38.33
     - 42.66
     - 44.08
     - whole front end, extracted OTA
   * - wake_lo
     - at most 60
     - us
     - 17.91
     - 20.13
     - 15.41
     - 17.73
     - 18.85
     - whole front end, extracted OTA
   * - noise_hi
     - at most 0.2
     - nA rms
     - 0.07331
     - 0.07058
     - 0.08307
     - 0.07131
     - 0.08677
     - whole front end, extracted OTA
   * - range_ratio
     - 9.7 to 10.3
     - 
     - 10.04 to 10.1
     - 10.08 to 10.15
     - 10.07 to 10.13
     - 10.16 to 10.25
     - 10.16 to 10.26
     - whole front end, extracted OTA
   * - power_on
     - at most 4
     - uW
     - 3.507
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - power_down
     - at most 50
     - nA
     - 0.1913
     - 0.1074
     - 0.3617
     - 0.4199
     - 0.08875
     - whole front end, extracted OTA
   * - function_typical
     - 0.98 to 1.02
     - MOhm
     - 0.998
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - function
     - 0.8 to 1.2
     - MOhm
     - 0.998
     - 1.111
     - 0.8778
     - 0.982
     - 1.016
     - whole front end, extracted OTA
   * - model_wake_hi
     - at most 15
     - %
     - 0.9967
     - 0.3548
     - 1.226
     - 0.06401
     - 1.571
     - model against the whole front end, extracted OTA
   * - model_wake_lo
     - at most 15
     - %
     - 1.38
     - 0.9941
     - 7.863
     - 9.131
     - 0.2768
     - model against the whole front end, extracted OTA
   * - sequencer_bench
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - 
     - sequencer RTL
   * - sequencer_bench_checks
     - at least 1000
     - 
     - 1.559e+05
     - 
     - 
     - 
     - 
     - sequencer RTL
   * - sequencer_reset
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - 
     - sequencer RTL
   * - flow_setup_slack
     - at least 0
     - ns
     - 796.8
     - 
     - 
     - 
     - 
     - sequencer, routed by OpenROAD
   * - flow_hold_slack
     - at least 0
     - ns
     - 0.11
     - 
     - 
     - 
     - 
     - sequencer, routed by OpenROAD
   * - flow_route
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - 
     - sequencer, routed by OpenROAD
   * - offset
     - at most 15
     - mV
     - -7.023 to 10.83
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - thd_hi
     - at most -46
     - dB
     - -72.59
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - reset_capture_hi
     - -2 to 2
     - mV
     - 1.01
     - 1.662
     - 0.6892
     - 0.8173
     - 1.116
     - whole front end, extracted OTA
   * - reset_capture_lo
     - -2 to 2
     - mV
     - 0.1962
     - 0.1926
     - -0.2189
     - -1.382
     - -1.159
     - whole front end, extracted OTA
   * - reset_loop
     - at least 45
     - deg
     - 76.26
     - 70.93
     - 76.2
     - 68.49
     - 76.49
     - whole front end, extracted OTA
   * - reset_capture_hi_mismatch
     - -2 to 2
     - mV
     - 
     - -4.067 to 7.67
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - reset_shift_hi_mismatch
     - -2 to 2
     - mV
     - 
     - -0.953 to -0.7067
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - sample_noise_hi
     - at most 500
     - uV rms
     - 365.6
     - 298.6
     - 435.7
     - 324.9
     - 382.6
     - whole front end, extracted OTA
   * - model_sample_noise
     - at most 15
     - %
     - 6.048
     - 4.644
     - 7.58
     - 5.682
     - 6.708
     - model against the whole front end, extracted OTA
   * - model_bandwidth_lo
     - at most 10
     - %
     - 0.8624
     - 1.971
     - 2.464
     - 6.492
     - 0.01761
     - model against the whole front end, extracted OTA
   * - wake_out_floor_hi
     - at least -50
     - mV
     - -4.645
     - -5.368
     - -3.923
     - -4.594
     - -4.778
     - whole front end, extracted OTA
   * - wake_out_floor_lo
     - at least -50
     - mV
     - -2.794
     - -3.082
     - -2.459
     - -2.35
     - -2.745
     - whole front end, extracted OTA
   * - wake_in_floor_hi
     - at least -50
     - mV
     - -10.33
     - -11.49
     - -9.128
     - -10.19
     - -10.6
     - whole front end, extracted OTA
   * - wake_in_floor_lo
     - at least -150
     - mV
     - -102.5
     - -114.2
     - -90.46
     - -101.1
     - -105.2
     - whole front end, extracted OTA
   * - ready_settled_hi
     - -1 to 1
     - %
     - -0.02549
     - -0.03831
     - 0.00277
     - -0.04628
     - -0.07479
     - whole front end, extracted OTA
   * - ready_settled_lo
     - -1 to 1
     - %
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole front end, extracted OTA
   * - wake_full_hi_bottom
     - at most 60
     - us
     - 45.49
     - 52.56
     - 40.31
     - 47.67
     - 46.84
     - whole front end, extracted OTA
   * - ready_full_hi_bottom
     - -1 to 1
     - %
     - -0.1236
     - 0.3096
     - -0.004159
     - -0.2417
     - -0.169
     - whole front end, extracted OTA
   * - wake_full_hi_top
     - at most 60
     - us
     - 49.49
     - 56.76
     - 44.31
     - 51.67
     - 50.84
     - whole front end, extracted OTA
   * - ready_full_hi_top
     - -1 to 1
     - %
     - -0.07189
     - 0.03618
     - 0.007687
     - -0.1757
     - -0.1183
     - whole front end, extracted OTA
   * - wake_full_lo_bottom
     - at most 60
     - us
     - 19.25
     - 25.94
     - 15.96
     - 22.88
     - 20.84
     - whole front end, extracted OTA
   * - ready_full_lo_bottom
     - -1 to 1
     - %
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole front end, extracted OTA
   * - wake_full_lo_top
     - at most 60
     - us
     - 19.25
     - 25.94
     - 15.96
     - 22.88
     - 20.84
     - whole front end, extracted OTA
   * - ready_full_lo_top
     - -1 to 1
     - %
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole front end, extracted OTA
   * - wake_full_hi_bottom_own_temp
     - at most 60
     - us
     - 43.58
     - 48.36
     - 
     - 44.82
     - 
     - whole front end, extracted OTA
   * - ready_full_hi_bottom_own_temp
     - -1 to 1
     - %
     - -0.07181
     - -0.01946
     - 
     - -0.1331
     - 
     - whole front end, extracted OTA
   * - wake_full_hi_top_own_temp
     - at most 60
     - us
     - 47.57
     - 52.42
     - 
     - 48.8
     - 
     - whole front end, extracted OTA
   * - ready_full_hi_top_own_temp
     - -1 to 1
     - %
     - -0.02904
     - -0.07315
     - 
     - -0.05598
     - 
     - whole front end, extracted OTA
   * - wake_full_hi_top_mismatch
     - at most 60
     - us
     - 
     - 56.13 to 58
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - op_pair_headroom
     - at least 4
     - kT/q
     - 10.9 to 11.42
     - 5.816 to 6.4
     - 15.22 to 15.74
     - 4.268 to 4.758
     - 13.75 to 14.17
     - whole front end, extracted OTA
   * - op_load_headroom
     - at least 4
     - kT/q
     - 11.65 to 12.13
     - 16.65 to 17.2
     - 6.112 to 6.59
     - 18.37 to 18.9
     - 4.292 to 4.685
     - whole front end, extracted OTA
   * - op_dc_pair_headroom
     - at least 4
     - kT/q
     - 10.9 to 11.42
     - 5.816 to 6.4
     - 15.22 to 15.74
     - 4.268 to 4.758
     - 13.75 to 14.17
     - whole front end, extracted OTA
   * - op_dc_load_headroom
     - at least 4
     - kT/q
     - 11.65 to 12.13
     - 16.65 to 17.2
     - 6.112 to 6.59
     - 18.37 to 18.9
     - 4.292 to 4.685
     - whole front end, extracted OTA
   * - op_cm
     - -10 to 10
     - mV
     - -3.426 to 4.71
     - -3.244 to 4.133
     - -3.481 to 5.107
     - -3.064 to 3.806
     - -3.461 to 4.97
     - whole front end, extracted OTA
   * - op_drift
     - at most 1
     - mV
     - 0
     - 0 to 0
     - 0
     - 0
     - 0 to 0
     - whole front end, extracted OTA
   * - sweep_linearity_hi
     - at most 1
     - %
     - 0.006179
     - 0.03257
     - 0.002801
     - 0.01965
     - 0.06043
     - whole front end, extracted OTA
   * - sweep_linearity_lo
     - at most 1
     - %
     - 0.01257
     - 0.06647
     - 0.01591
     - 0.1289
     - 0.1772
     - whole front end, extracted OTA
   * - sweep_overload_hi
     - at least 0
     - mV
     - 0.1187
     - 0.1318
     - 0.1044
     - 0.1167
     - 0.1203
     - whole front end, extracted OTA
   * - sweep_overload_lo
     - at least 0
     - mV
     - 0.1179
     - 0.1298
     - 0.1034
     - 0.1133
     - 0.1165
     - whole front end, extracted OTA
   * - sweep_monotonic_hi
     - at most 1
     - mV
     - 0
     - 0.478
     - 0
     - 0.3383
     - 0
     - whole front end, extracted OTA
   * - sweep_monotonic_lo
     - at most 1
     - mV
     - 0.01292
     - 3.721
     - 0.01023
     - 8.026
     - 0.01546
     - whole front end, extracted OTA
   * - ota_gain
     - at least 45
     - dB
     - 58.19
     - 54.79
     - 55.42
     - 51.09
     - 48.07
     - extracted OTA alone
   * - ota_ugf
     - at least 150
     - kHz
     - 225.6
     - 161.5
     - 277.9
     - 175.1
     - 183.6
     - extracted OTA alone
