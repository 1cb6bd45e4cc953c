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
     - 46.56
     - 38.18
     - 58.28
     - 47.29
     - 44.07
     - whole front end, extracted OTA
   * - phase_margin_hi
     - at least 50
     - deg
     - 73.35
     - 71.17
     - 71.36
     - 68.29
     - 71.52
     - whole front end, extracted OTA
   * - phase_margin_lo
     - at least 50
     - deg
     - 71.18
     - 67.41
     - 71.15
     - 63.39
     - 72.22
     - whole front end, extracted OTA
   * - wake_hi
     - at most 60
     - us
     - 38.97
     - 42.75
     - 37.26
     - 41.97
     - 43.01
     - whole front end, extracted OTA
   * - wake_lo
     - at most 60
     - us
     - 16.43
     - 19.34
     - 15.12
     - 18.5
     - 19.13
     - whole front end, extracted OTA
   * - noise_hi
     - at most 0.2
     - nA rms
     - 0.07225
     - 0.06981
     - 0.08089
     - 0.07065
     - 0.08476
     - whole front end, extracted OTA
   * - range_ratio
     - 9.7 to 10.3
     - 
     - 10.04 to 10.09
     - 10.07 to 10.14
     - 10.06 to 10.11
     - 10.16 to 10.25
     - 10.15 to 10.24
     - whole front end, extracted OTA
   * - power_on
     - at most 4
     - uW
     - 3.187
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - power_down
     - at most 50
     - nA
     - 0.1694
     - 0.09498
     - 0.3162
     - 0.3667
     - 0.07762
     - whole front end, extracted OTA
   * - function_typical
     - 0.98 to 1.02
     - MOhm
     - 0.9981
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - function
     - 0.8 to 1.2
     - MOhm
     - 0.9981
     - 1.112
     - 0.8778
     - 0.9817
     - 1.017
     - whole front end, extracted OTA
   * - model_wake_hi
     - at most 15
     - %
     - 2.37
     - 15.28
     - 0.4531
     - 0.6994
     - 0.2961
     - model against the whole front end, extracted OTA
   * - model_wake_lo
     - at most 15
     - %
     - 8.398
     - 3.832
     - 5.282
     - 0.3237
     - 4.71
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
     - 1.439e+05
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
     - 796.5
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
     - -7.054 to 8.58
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - thd_hi
     - at most -46
     - dB
     - -72.79
     - 
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - reset_capture_hi
     - -2 to 2
     - mV
     - 0.2522
     - 1.279
     - 0.2009
     - 1.413
     - 1.033
     - whole front end, extracted OTA
   * - reset_capture_lo
     - -2 to 2
     - mV
     - -0.4808
     - -0.4247
     - -0.6843
     - -1.477
     - -1.135
     - whole front end, extracted OTA
   * - reset_loop
     - at least 45
     - deg
     - 75.2
     - 70.32
     - 75.01
     - 67.83
     - 75.19
     - whole front end, extracted OTA
   * - reset_capture_hi_mismatch
     - -2 to 2
     - mV
     - 
     - -0.6763 to 3.346
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - reset_shift_hi_mismatch
     - -2 to 2
     - mV
     - 
     - -0.8092 to -0.5626
     - 
     - 
     - 
     - whole front end, extracted OTA
   * - wake_out_floor_hi
     - at least -50
     - mV
     - -4.638
     - -7.287
     - -3.917
     - -4.595
     - -4.777
     - whole front end, extracted OTA
   * - wake_out_floor_lo
     - at least -50
     - mV
     - -2.834
     - -3.059
     - -2.491
     - -2.357
     - -2.752
     - whole front end, extracted OTA
   * - wake_in_floor_hi
     - at least -50
     - mV
     - -10.33
     - -16.72
     - -9.131
     - -10.19
     - -10.6
     - whole front end, extracted OTA
   * - wake_in_floor_lo
     - at least -150
     - mV
     - -102.5
     - -114.3
     - -90.47
     - -101.2
     - -105.2
     - whole front end, extracted OTA
   * - ready_settled_hi
     - -1 to 1
     - %
     - -0.006795
     - 0.1616
     - -0.01912
     - -0.03449
     - 0.01377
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
   * - op_pair_headroom
     - at least 4
     - kT/q
     - 10.97
     - 5.82
     - 15.37
     - 4.314
     - 13.71
     - whole front end, extracted OTA
   * - op_load_headroom
     - at least 4
     - kT/q
     - 11.95
     - 16.97
     - 6.454
     - 18.72
     - 4.528
     - whole front end, extracted OTA
   * - op_dc_pair_headroom
     - at least 4
     - kT/q
     - 10.97
     - 5.82
     - 15.37
     - 4.314
     - 13.71
     - whole front end, extracted OTA
   * - op_dc_load_headroom
     - at least 4
     - kT/q
     - 11.95
     - 16.97
     - 6.454
     - 18.72
     - 4.528
     - whole front end, extracted OTA
   * - op_cm
     - -10 to 10
     - mV
     - 0.8408
     - 0.8197
     - 0.9453
     - 0.7099
     - 1.33
     - whole front end, extracted OTA
   * - op_drift
     - at most 1
     - mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole front end, extracted OTA
   * - sweep_linearity_hi
     - at most 1
     - %
     - 0.005998
     - 0.03241
     - 0.002459
     - 0.01947
     - 0.05575
     - whole front end, extracted OTA
   * - sweep_linearity_lo
     - at most 1
     - %
     - 0.01173
     - 0.06293
     - 0.01486
     - 0.1156
     - 0.1965
     - whole front end, extracted OTA
   * - sweep_overload_hi
     - at least 0
     - mV
     - 0.1187
     - 0.1318
     - 0.1044
     - 0.1166
     - 0.1204
     - whole front end, extracted OTA
   * - sweep_overload_lo
     - at least 0
     - mV
     - 0.1179
     - 0.1298
     - 0.1034
     - 0.1132
     - 0.1163
     - whole front end, extracted OTA
   * - sweep_monotonic_hi
     - at most 1
     - mV
     - 0.1635
     - 0.8868
     - 0
     - 0.5574
     - 0
     - whole front end, extracted OTA
   * - sweep_monotonic_lo
     - at most 1
     - mV
     - 2.184
     - 10.59
     - 0.009902
     - 17.21
     - 3.168
     - whole front end, extracted OTA
   * - ota_gain
     - at least 45
     - dB
     - 58.16
     - 54.54
     - 55.57
     - 50.64
     - 48.44
     - extracted OTA alone
   * - ota_ugf
     - at least 150
     - kHz
     - 230.5
     - 163.1
     - 285.4
     - 176.5
     - 189
     - extracted OTA alone
