.. Written by doc/tables.py from the last sign-off runs; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - bandwidth_hi
     - at least 25
     - 38.67
     - 46.95
     - 57.92
     - kHz
     - whole front end, extracted OTA
   * - phase_margin_hi
     - at least 50
     - 66.95
     - 71.9
     - 71.9
     - deg
     - whole front end, extracted OTA
   * - phase_margin_lo
     - at least 50
     - 62.65
     - 70.94
     - 72.23
     - deg
     - whole front end, extracted OTA
   * - wake_hi
     - at most 60
     - 37.61
     - 40.27
     - 44.2
     - us
     - whole front end, extracted OTA
   * - wake_lo
     - at most 60
     - 15.45
     - 17.89
     - 20.12
     - us
     - whole front end, extracted OTA
   * - noise_hi
     - at most 0.2
     - 0.07978
     - 0.08246
     - 0.09776
     - nA rms
     - whole front end, extracted OTA
   * - range_ratio
     - 9.7 to 10.3
     - 10.04
     - 10.06
     - 10.24
     - 
     - whole front end, extracted OTA
   * - power_on
     - at most 4
     - 3.508
     - 3.508
     - 3.508
     - uW
     - whole front end, extracted OTA
   * - power_down
     - at most 50
     - 0.09331
     - 0.2011
     - 0.4463
     - nA
     - whole front end, extracted OTA
   * - function_typical
     - 0.98 to 1.02
     - 0.998
     - 0.998
     - 0.998
     - MOhm
     - whole front end, extracted OTA
   * - function
     - 0.8 to 1.2
     - 0.8778
     - 0.998
     - 1.111
     - MOhm
     - whole front end, extracted OTA
   * - model_wake_hi
     - at most 15
     - 0.1373
     - 0.6498
     - 1.377
     - %
     - model against the whole front end, extracted OTA
   * - model_wake_lo
     - at most 15
     - 0.5173
     - 1.463
     - 8.72
     - %
     - model against the whole front end, extracted OTA
   * - sequencer_bench
     - at most 0
     - 0
     - 0
     - 0
     - 
     - sequencer RTL
   * - sequencer_bench_checks
     - at least 1000
     - 1.559e+05
     - 1.559e+05
     - 1.559e+05
     - 
     - sequencer RTL
   * - sequencer_reset
     - at most 0
     - 0
     - 0
     - 0
     - 
     - sequencer RTL
   * - flow_setup_slack
     - at least 0
     - 796.8
     - 796.8
     - 796.8
     - ns
     - sequencer, routed by OpenROAD
   * - flow_hold_slack
     - at least 0
     - 0.11
     - 0.11
     - 0.11
     - ns
     - sequencer, routed by OpenROAD
   * - flow_route
     - at most 0
     - 0
     - 0
     - 0
     - 
     - sequencer, routed by OpenROAD
   * - offset (stretch)
     - at most 15
     - -7.344
     - 0.6921
     - 8.728
     - mV
     - whole front end, extracted OTA
   * - thd_hi (stretch)
     - at most -46
     - -72.69
     - -72.69
     - -72.69
     - dB
     - whole front end, extracted OTA
   * - reset_capture_hi
     - -2 to 2
     - 0.6856
     - 1.008
     - 1.652
     - mV
     - whole front end, extracted OTA
   * - reset_capture_lo
     - -2 to 2
     - -1.38
     - 0.1956
     - 0.1956
     - mV
     - whole front end, extracted OTA
   * - reset_loop
     - at least 45
     - 68.25
     - 76.03
     - 76.26
     - deg
     - whole front end, extracted OTA
   * - reset_capture_hi_mismatch
     - -2 to 2
     - -5.348
     - 2.28
     - 5.284
     - mV
     - whole front end, extracted OTA
   * - reset_shift_hi_mismatch
     - -2 to 2
     - -0.9795
     - -0.7614
     - -0.6619
     - mV
     - whole front end, extracted OTA
   * - sample_noise_hi
     - at most 500
     - 299
     - 366.1
     - 435.9
     - uV rms
     - whole front end, extracted OTA
   * - model_sample_noise
     - at most 15
     - 4.604
     - 6.004
     - 7.566
     - %
     - model against the whole front end, extracted OTA
   * - model_bandwidth_lo
     - at most 10
     - 0.1141
     - 0.7381
     - 6.533
     - %
     - model against the whole front end, extracted OTA
   * - wake_out_floor_hi
     - at least -50
     - -1.806
     - -1.004
     - -0.9281
     - mV
     - whole front end, extracted OTA
   * - wake_out_floor_lo
     - at least -50
     - -9.787
     - -1.171
     - -0.287
     - mV
     - whole front end, extracted OTA
   * - wake_in_floor_hi
     - at least -50
     - -12.27
     - -10.15
     - -8.881
     - mV
     - whole front end, extracted OTA
   * - wake_in_floor_lo
     - at least -150
     - -121.4
     - -101.3
     - -88.31
     - mV
     - whole front end, extracted OTA
   * - ready_settled_hi
     - -1 to 1
     - -0.06824
     - -0.02161
     - 0.003845
     - %
     - whole front end, extracted OTA
   * - ready_settled_lo
     - -1 to 1
     - 0
     - 0
     - 0
     - %
     - whole front end, extracted OTA
   * - wake_full_hi_bottom
     - at most 60
     - 40
     - 45.23
     - 52.34
     - us
     - whole front end, extracted OTA
   * - ready_full_hi_bottom
     - -1 to 1
     - -0.2425
     - -0.1219
     - 0.283
     - %
     - whole front end, extracted OTA
   * - wake_full_hi_top
     - at most 60
     - 44
     - 49.22
     - 56.53
     - us
     - whole front end, extracted OTA
   * - ready_full_hi_top
     - -1 to 1
     - -0.1709
     - -0.06861
     - 0.02428
     - %
     - whole front end, extracted OTA
   * - wake_full_lo_bottom
     - at most 60
     - 15.92
     - 19.17
     - 25.76
     - us
     - whole front end, extracted OTA
   * - ready_full_lo_bottom
     - -1 to 1
     - 0
     - 0
     - 0
     - %
     - whole front end, extracted OTA
   * - wake_full_lo_top
     - at most 60
     - 15.92
     - 19.17
     - 25.75
     - us
     - whole front end, extracted OTA
   * - ready_full_lo_top
     - -1 to 1
     - 0
     - 0
     - 0
     - %
     - whole front end, extracted OTA
   * - wake_full_hi_bottom_own_temp
     - at most 60
     - 43.33
     - 43.33
     - 48.15
     - us
     - whole front end, extracted OTA
   * - ready_full_hi_bottom_own_temp
     - -1 to 1
     - -0.1283
     - -0.06905
     - -0.02725
     - %
     - whole front end, extracted OTA
   * - wake_full_hi_top_own_temp
     - at most 60
     - 47.32
     - 47.32
     - 52.21
     - us
     - whole front end, extracted OTA
   * - ready_full_hi_top_own_temp
     - -1 to 1
     - -0.07442
     - -0.0269
     - -0.0269
     - %
     - whole front end, extracted OTA
   * - wake_full_hi_top_mismatch
     - at most 60
     - 55.73
     - 56.62
     - 57.68
     - us
     - whole front end, extracted OTA
   * - op_pair_headroom
     - at least 4
     - 4.351
     - 11.22
     - 15.65
     - kT/q
     - whole front end, extracted OTA
   * - op_load_headroom
     - at least 4
     - 4.311
     - 11.83
     - 18.82
     - kT/q
     - whole front end, extracted OTA
   * - op_dc_pair_headroom
     - at least 4
     - 4.351
     - 11.22
     - 15.65
     - kT/q
     - whole front end, extracted OTA
   * - op_dc_load_headroom
     - at least 4
     - 4.311
     - 11.83
     - 18.82
     - kT/q
     - whole front end, extracted OTA
   * - op_cm
     - -10 to 10
     - -2.213
     - 0.6342
     - 5.551
     - mV
     - whole front end, extracted OTA
   * - op_drift
     - at most 1
     - 0
     - 0
     - 0
     - mV
     - whole front end, extracted OTA
   * - sweep_linearity_hi
     - at most 1
     - 0.002502
     - 0.006112
     - 0.05988
     - %
     - whole front end, extracted OTA
   * - sweep_linearity_lo
     - at most 1
     - 0.01236
     - 0.01236
     - 0.1751
     - %
     - whole front end, extracted OTA
   * - sweep_overload_hi
     - at least 0
     - 0.1044
     - 0.1187
     - 0.2267
     - mV
     - whole front end, extracted OTA
   * - sweep_overload_lo
     - at least 0
     - 0.1034
     - 0.118
     - 0.1299
     - mV
     - whole front end, extracted OTA
   * - sweep_monotonic_hi
     - at most 1
     - 0
     - 0
     - 0.2489
     - mV
     - whole front end, extracted OTA
   * - sweep_monotonic_lo
     - at most 1
     - 0.01015
     - 0.01273
     - 7.643
     - mV
     - whole front end, extracted OTA
   * - device_voltage
     - at most 1.95
     - 1.6
     - 1.8
     - 1.95
     - V
     - whole front end, extracted OTA
   * - device_voltage_wake_hi
     - at most 1.95
     - 1.609
     - 1.807
     - 1.959
     - V
     - whole front end, extracted OTA
   * - device_voltage_wake_lo
     - at most 1.95
     - 1.61
     - 1.812
     - 1.964
     - V
     - whole front end, extracted OTA
   * - ota_gain
     - at least 45
     - 48.07
     - 58.19
     - 58.19
     - dB
     - extracted OTA alone
   * - ota_ugf
     - at least 150
     - 161.5
     - 225.6
     - 277.9
     - kHz
     - extracted OTA alone
