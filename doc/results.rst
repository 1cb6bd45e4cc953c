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
     - 46.95
     - 38.67
     - 57.92
     - 47.57
     - 43.94
     - whole front end, extracted OTA
   * - phase_margin_hi
     - at least 50
     - deg
     - 71.9
     - 69.77
     - 70.21
     - 66.95
     - 69.99
     - whole front end, extracted OTA
   * - phase_margin_lo
     - at least 50
     - deg
     - 70.94
     - 66.64
     - 71.27
     - 62.65
     - 72.23
     - whole front end, extracted OTA
   * - wake_hi
     - at most 60
     - us
     - 40.27
     - 44.2
     - 37.61
     - 42.08
     - 43.37
     - whole front end, extracted OTA
   * - wake_lo
     - at most 60
     - us
     - 17.89
     - 20.12
     - 15.45
     - 17.77
     - 18.8
     - whole front end, extracted OTA
   * - noise_hi
     - at most 0.2
     - nA rms
     - 0.08246
     - 0.07978
     - 0.09255
     - 0.08021
     - 0.09776
     - whole front end, extracted OTA
   * - range_ratio
     - 9.7 to 10.3
     - 
     - 10.04 to 10.09
     - 10.07 to 10.13
     - 10.06 to 10.11
     - 10.16 to 10.23
     - 10.17 to 10.24
     - whole front end, extracted OTA
   * - power_on
     - at most 4
     - uW
     - 3.508
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - power_down
     - at most 50
     - nA
     - 0.2011
     - 0.1125
     - 0.3939
     - 0.4463
     - 0.09331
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
     - 0.6498
     - 0.943
     - 0.7542
     - 1.377
     - 0.1373
     - model against the whole front end, extracted OTA
   * - model_wake_lo
     - at most 15
     - %
     - 1.463
     - 0.99
     - 7.693
     - 8.72
     - 0.5173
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
     - -7.344 to 8.728
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - thd_hi
     - at most -46
     - dB
     - -72.69
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - reset_capture_hi
     - -2 to 2
     - mV
     - 1.008
     - 1.652
     - 0.6856
     - 0.8213
     - 1.116
     - whole front end, extracted OTA
   * - reset_capture_lo
     - -2 to 2
     - mV
     - 0.1956
     - 0.1897
     - -0.2238
     - -1.38
     - -1.164
     - whole front end, extracted OTA
   * - reset_loop
     - at least 45
     - deg
     - 76.03
     - 70.69
     - 75.97
     - 68.25
     - 76.26
     - whole front end, extracted OTA
   * - reset_capture_hi_mismatch
     - -2 to 2
     - mV
     - 
     - -5.348 to 5.284
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - reset_shift_hi_mismatch
     - -2 to 2
     - mV
     - 
     - -0.9795 to -0.6619
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - sample_noise_hi
     - at most 500
     - uV rms
     - 366.1
     - 299
     - 435.9
     - 325.2
     - 383
     - whole front end, extracted OTA
   * - model_sample_noise
     - at most 15
     - %
     - 6.004
     - 4.604
     - 7.566
     - 5.674
     - 6.7
     - model against the whole front end, extracted OTA
   * - model_bandwidth_lo
     - at most 10
     - %
     - 0.7381
     - 1.834
     - 2.363
     - 6.533
     - 0.1141
     - model against the whole front end, extracted OTA
   * - wake_out_floor_hi
     - at least -50
     - mV
     - -1.004
     - -1.806
     - -0.9281
     - -1.267
     - -1.145
     - whole front end, extracted OTA
   * - wake_out_floor_lo
     - at least -50
     - mV
     - -1.171
     - -9.787
     - -0.287
     - -1.382
     - -3.926
     - whole front end, extracted OTA
   * - wake_in_floor_hi
     - at least -50
     - mV
     - -10.15
     - -12.27
     - -8.881
     - -10.05
     - -10.69
     - whole front end, extracted OTA
   * - wake_in_floor_lo
     - at least -150
     - mV
     - -101.3
     - -121.4
     - -88.31
     - -100.3
     - -106.4
     - whole front end, extracted OTA
   * - ready_settled_hi
     - -1 to 1
     - %
     - -0.02161
     - -0.04142
     - 0.003845
     - -0.03967
     - -0.06824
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
     - 45.23
     - 52.34
     - 40
     - 47.43
     - 46.55
     - whole front end, extracted OTA
   * - ready_full_hi_bottom
     - -1 to 1
     - %
     - -0.1219
     - 0.283
     - -0.001939
     - -0.2425
     - -0.1701
     - whole front end, extracted OTA
   * - wake_full_hi_top
     - at most 60
     - us
     - 49.22
     - 56.53
     - 44
     - 51.43
     - 50.55
     - whole front end, extracted OTA
   * - ready_full_hi_top
     - -1 to 1
     - %
     - -0.06861
     - 0.02428
     - 0.007851
     - -0.1709
     - -0.1145
     - whole front end, extracted OTA
   * - wake_full_lo_bottom
     - at most 60
     - us
     - 19.17
     - 25.76
     - 15.92
     - 22.91
     - 19.66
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
     - 19.17
     - 25.75
     - 15.92
     - 22.92
     - 19.66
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
     - 43.33
     - 48.15
     - 
     - 44.58
     - 
     - whole front end, extracted OTA
   * - ready_full_hi_bottom_own_temp
     - -1 to 1
     - %
     - -0.06905
     - -0.02725
     - 
     - -0.1283
     - 
     - whole front end, extracted OTA
   * - wake_full_hi_top_own_temp
     - at most 60
     - us
     - 47.32
     - 52.21
     - 
     - 48.57
     - 
     - whole front end, extracted OTA
   * - ready_full_hi_top_own_temp
     - -1 to 1
     - %
     - -0.0269
     - -0.07442
     - 
     - -0.05215
     - 
     - whole front end, extracted OTA
   * - wake_full_hi_top_mismatch
     - at most 60
     - us
     - 
     - 55.73 to 57.68
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - op_pair_headroom
     - at least 4
     - kT/q
     - 10.98 to 11.38
     - 5.882 to 6.427
     - 15.29 to 15.65
     - 4.351 to 4.77
     - 13.8 to 14.17
     - whole front end, extracted OTA
   * - op_load_headroom
     - at least 4
     - kT/q
     - 11.62 to 12.03
     - 16.74 to 17.23
     - 6.053 to 6.534
     - 18.39 to 18.82
     - 4.311 to 4.676
     - whole front end, extracted OTA
   * - op_dc_pair_headroom
     - at least 4
     - kT/q
     - 10.98 to 11.38
     - 5.882 to 6.427
     - 15.29 to 15.65
     - 4.351 to 4.77
     - 13.8 to 14.17
     - whole front end, extracted OTA
   * - op_dc_load_headroom
     - at least 4
     - kT/q
     - 11.62 to 12.03
     - 16.74 to 17.23
     - 6.053 to 6.534
     - 18.39 to 18.82
     - 4.311 to 4.676
     - whole front end, extracted OTA
   * - op_cm
     - -10 to 10
     - mV
     - -2.132 to 5.178
     - -1.914 to 4.644
     - -2.213 to 5.551
     - -1.949 to 4.231
     - -2.138 to 5.428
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
     - 0.006112
     - 0.03208
     - 0.002502
     - 0.01945
     - 0.05988
     - whole front end, extracted OTA
   * - sweep_linearity_lo
     - at most 1
     - %
     - 0.01236
     - 0.06467
     - 0.01594
     - 0.1279
     - 0.1751
     - whole front end, extracted OTA
   * - sweep_overload_hi
     - at least 0
     - mV
     - 0.1187
     - 0.1318
     - 0.1044
     - 0.2267
     - 0.1203
     - whole front end, extracted OTA
   * - sweep_overload_lo
     - at least 0
     - mV
     - 0.118
     - 0.1299
     - 0.1034
     - 0.1133
     - 0.1165
     - whole front end, extracted OTA
   * - sweep_monotonic_hi
     - at most 1
     - mV
     - 0
     - 0.224
     - 0
     - 0.2489
     - 0
     - whole front end, extracted OTA
   * - sweep_monotonic_lo
     - at most 1
     - mV
     - 0.01273
     - 3.126
     - 0.01015
     - 7.643
     - 0.01524
     - whole front end, extracted OTA
   * - device_voltage
     - at most 1.95
     - V
     - 1.8
     - 1.6
     - 1.95
     - 1.6
     - 1.95
     - whole front end, extracted OTA
   * - device_voltage_wake_hi
     - at most 1.95
     - V
     - 1.807
     - 1.613
     - 1.959
     - 1.609
     - 1.957
     - whole front end, extracted OTA
   * - device_voltage_wake_lo
     - at most 1.95
     - V
     - 1.812
     - 1.613
     - 1.964
     - 1.61
     - 1.964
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
