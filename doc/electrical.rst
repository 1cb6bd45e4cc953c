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
     - 38.18
     - 46.56
     - 58.28
     - kHz
     - whole front end, extracted OTA
   * - phase_margin_hi
     - at least 50
     - 68.29
     - 73.35
     - 73.35
     - deg
     - whole front end, extracted OTA
   * - phase_margin_lo
     - at least 50
     - 63.39
     - 71.18
     - 72.22
     - deg
     - whole front end, extracted OTA
   * - wake_hi
     - at most 60
     - 37.26
     - 38.97
     - 43.01
     - us
     - whole front end, extracted OTA
   * - wake_lo
     - at most 60
     - 15.12
     - 16.43
     - 19.34
     - us
     - whole front end, extracted OTA
   * - noise_hi
     - at most 0.2
     - 0.06981
     - 0.07225
     - 0.08476
     - nA rms
     - whole front end, extracted OTA
   * - range_ratio
     - 9.7 to 10.3
     - 10.04
     - 10.06
     - 10.25
     - 
     - whole front end, extracted OTA
   * - power_on
     - at most 4
     - 3.187
     - 3.187
     - 3.187
     - uW
     - whole front end, extracted OTA
   * - power_down
     - at most 50
     - 0.07762
     - 0.1694
     - 0.3667
     - nA
     - whole front end, extracted OTA
   * - function_typical
     - 0.98 to 1.02
     - 0.9981
     - 0.9981
     - 0.9981
     - MOhm
     - whole front end, extracted OTA
   * - function
     - 0.8 to 1.2
     - 0.8778
     - 0.9981
     - 1.112
     - MOhm
     - whole front end, extracted OTA
   * - model_wake_hi
     - at most 15
     - 0.2961
     - 2.37
     - 15.28
     - %
     - model against the whole front end, extracted OTA
   * - model_wake_lo
     - at most 15
     - 0.3237
     - 8.398
     - 8.398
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
     - 1.439e+05
     - 1.439e+05
     - 1.439e+05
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
     - 796.5
     - 796.5
     - 796.5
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
     - -7.054
     - 0.7631
     - 8.58
     - mV
     - whole front end, extracted OTA
   * - thd_hi (stretch)
     - at most -46
     - -72.79
     - -72.79
     - -72.79
     - dB
     - whole front end, extracted OTA
   * - reset_capture_hi
     - -2 to 2
     - 0.2009
     - 0.2522
     - 1.413
     - mV
     - whole front end, extracted OTA
   * - reset_capture_lo
     - -2 to 2
     - -1.477
     - -0.4808
     - -0.4247
     - mV
     - whole front end, extracted OTA
   * - reset_loop
     - at least 45
     - 67.83
     - 75.2
     - 75.2
     - deg
     - whole front end, extracted OTA
   * - reset_capture_hi_mismatch
     - -2 to 2
     - -0.6763
     - 0.5743
     - 3.346
     - mV
     - whole front end, extracted OTA
   * - reset_shift_hi_mismatch
     - -2 to 2
     - -0.8092
     - -0.5897
     - -0.5626
     - mV
     - whole front end, extracted OTA
   * - wake_out_floor_hi
     - at least -50
     - -7.287
     - -4.638
     - -3.917
     - mV
     - whole front end, extracted OTA
   * - wake_out_floor_lo
     - at least -50
     - -3.059
     - -2.834
     - -2.357
     - mV
     - whole front end, extracted OTA
   * - wake_in_floor_hi
     - at least -50
     - -16.72
     - -10.33
     - -9.131
     - mV
     - whole front end, extracted OTA
   * - wake_in_floor_lo
     - at least -150
     - -114.3
     - -102.5
     - -90.47
     - mV
     - whole front end, extracted OTA
   * - ready_settled_hi
     - -1 to 1
     - -0.03449
     - -0.006795
     - 0.1616
     - %
     - whole front end, extracted OTA
   * - ready_settled_lo
     - -1 to 1
     - 0
     - 0
     - 0
     - %
     - whole front end, extracted OTA
   * - op_pair_headroom
     - at least 4
     - 4.314
     - 10.97
     - 15.37
     - kT/q
     - whole front end, extracted OTA
   * - op_load_headroom
     - at least 4
     - 4.528
     - 11.95
     - 18.72
     - kT/q
     - whole front end, extracted OTA
   * - op_dc_pair_headroom
     - at least 4
     - 4.314
     - 10.97
     - 15.37
     - kT/q
     - whole front end, extracted OTA
   * - op_dc_load_headroom
     - at least 4
     - 4.528
     - 11.95
     - 18.72
     - kT/q
     - whole front end, extracted OTA
   * - op_cm
     - -10 to 10
     - 0.7099
     - 0.8408
     - 1.33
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
     - 0.002459
     - 0.005998
     - 0.05575
     - %
     - whole front end, extracted OTA
   * - sweep_linearity_lo
     - at most 1
     - 0.01173
     - 0.01173
     - 0.1965
     - %
     - whole front end, extracted OTA
   * - sweep_overload_hi
     - at least 0
     - 0.1044
     - 0.1187
     - 0.1318
     - mV
     - whole front end, extracted OTA
   * - sweep_overload_lo
     - at least 0
     - 0.1034
     - 0.1179
     - 0.1298
     - mV
     - whole front end, extracted OTA
   * - sweep_monotonic_hi
     - at most 1
     - 0
     - 0.1635
     - 0.8868
     - mV
     - whole front end, extracted OTA
   * - sweep_monotonic_lo
     - at most 1
     - 0.009902
     - 2.184
     - 17.21
     - mV
     - whole front end, extracted OTA
   * - ota_gain
     - at least 45
     - 48.44
     - 58.16
     - 58.16
     - dB
     - extracted OTA alone
   * - ota_ugf
     - at least 150
     - 163.1
     - 230.5
     - 285.4
     - kHz
     - extracted OTA alone
