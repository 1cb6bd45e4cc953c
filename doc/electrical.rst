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
     - 38.7
     - 46.97
     - 57.95
     - kHz
     - whole front end, extracted OTA
   * - phase_margin_hi
     - at least 50
     - 66.96
     - 71.9
     - 71.9
     - deg
     - whole front end, extracted OTA
   * - phase_margin_lo
     - at least 50
     - 62.82
     - 71.08
     - 72.38
     - deg
     - whole front end, extracted OTA
   * - wake_hi
     - at most 60
     - 38.33
     - 40.88
     - 44.7
     - us
     - whole front end, extracted OTA
   * - wake_lo
     - at most 60
     - 15.41
     - 17.91
     - 20.13
     - us
     - whole front end, extracted OTA
   * - noise_hi
     - at most 0.2
     - 0.07058
     - 0.07331
     - 0.08677
     - nA rms
     - whole front end, extracted OTA
   * - range_ratio
     - 9.7 to 10.3
     - 10.04
     - 10.06
     - 10.26
     - 
     - whole front end, extracted OTA
   * - power_on
     - at most 4
     - 3.507
     - 3.507
     - 3.507
     - uW
     - whole front end, extracted OTA
   * - power_down
     - at most 50
     - 0.08875
     - 0.1913
     - 0.4199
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
     - 0.06401
     - 0.9967
     - 1.571
     - %
     - model against the whole front end, extracted OTA
   * - model_wake_lo
     - at most 15
     - 0.2768
     - 1.38
     - 9.131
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
     - -7.023
     - 1.905
     - 10.83
     - mV
     - whole front end, extracted OTA
   * - thd_hi (stretch)
     - at most -46
     - -72.59
     - -72.59
     - -72.59
     - dB
     - whole front end, extracted OTA
   * - reset_capture_hi
     - -2 to 2
     - 0.6892
     - 1.01
     - 1.662
     - mV
     - whole front end, extracted OTA
   * - reset_capture_lo
     - -2 to 2
     - -1.382
     - 0.1962
     - 0.1962
     - mV
     - whole front end, extracted OTA
   * - reset_loop
     - at least 45
     - 68.49
     - 76.26
     - 76.49
     - deg
     - whole front end, extracted OTA
   * - reset_capture_hi_mismatch
     - -2 to 2
     - -4.067
     - 2.009
     - 7.67
     - mV
     - whole front end, extracted OTA
   * - reset_shift_hi_mismatch
     - -2 to 2
     - -0.953
     - -0.7785
     - -0.7067
     - mV
     - whole front end, extracted OTA
   * - sample_noise_hi
     - at most 500
     - 298.6
     - 365.6
     - 435.7
     - uV rms
     - whole front end, extracted OTA
   * - model_sample_noise
     - at most 15
     - 4.644
     - 6.048
     - 7.58
     - %
     - model against the whole front end, extracted OTA
   * - model_bandwidth_lo
     - at most 10
     - 0.01761
     - 0.8624
     - 6.492
     - %
     - model against the whole front end, extracted OTA
   * - wake_out_floor_hi
     - at least -50
     - -5.368
     - -4.645
     - -3.923
     - mV
     - whole front end, extracted OTA
   * - wake_out_floor_lo
     - at least -50
     - -3.082
     - -2.794
     - -2.35
     - mV
     - whole front end, extracted OTA
   * - wake_in_floor_hi
     - at least -50
     - -11.49
     - -10.33
     - -9.128
     - mV
     - whole front end, extracted OTA
   * - wake_in_floor_lo
     - at least -150
     - -114.2
     - -102.5
     - -90.46
     - mV
     - whole front end, extracted OTA
   * - ready_settled_hi
     - -1 to 1
     - -0.07479
     - -0.02549
     - 0.00277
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
     - 40.31
     - 45.49
     - 52.56
     - us
     - whole front end, extracted OTA
   * - ready_full_hi_bottom
     - -1 to 1
     - -0.2417
     - -0.1236
     - 0.3096
     - %
     - whole front end, extracted OTA
   * - wake_full_hi_top
     - at most 60
     - 44.31
     - 49.49
     - 56.76
     - us
     - whole front end, extracted OTA
   * - ready_full_hi_top
     - -1 to 1
     - -0.1757
     - -0.07189
     - 0.03618
     - %
     - whole front end, extracted OTA
   * - wake_full_lo_bottom
     - at most 60
     - 15.96
     - 19.25
     - 25.94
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
     - 15.96
     - 19.25
     - 25.94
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
     - 43.58
     - 43.58
     - 48.36
     - us
     - whole front end, extracted OTA
   * - ready_full_hi_bottom_own_temp
     - -1 to 1
     - -0.1331
     - -0.07181
     - -0.01946
     - %
     - whole front end, extracted OTA
   * - wake_full_hi_top_own_temp
     - at most 60
     - 47.57
     - 47.57
     - 52.42
     - us
     - whole front end, extracted OTA
   * - ready_full_hi_top_own_temp
     - -1 to 1
     - -0.07315
     - -0.02904
     - -0.02904
     - %
     - whole front end, extracted OTA
   * - wake_full_hi_top_mismatch
     - at most 60
     - 56.13
     - 57.04
     - 58
     - us
     - whole front end, extracted OTA
   * - op_pair_headroom
     - at least 4
     - 4.268
     - 11.18
     - 15.74
     - kT/q
     - whole front end, extracted OTA
   * - op_load_headroom
     - at least 4
     - 4.292
     - 11.88
     - 18.9
     - kT/q
     - whole front end, extracted OTA
   * - op_dc_pair_headroom
     - at least 4
     - 4.268
     - 11.18
     - 15.74
     - kT/q
     - whole front end, extracted OTA
   * - op_dc_load_headroom
     - at least 4
     - 4.292
     - 11.88
     - 18.9
     - kT/q
     - whole front end, extracted OTA
   * - op_cm
     - -10 to 10
     - -3.481
     - 1.115
     - 5.107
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
     - 0.002801
     - 0.006179
     - 0.06043
     - %
     - whole front end, extracted OTA
   * - sweep_linearity_lo
     - at most 1
     - 0.01257
     - 0.01257
     - 0.1772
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
     - 0
     - 0.478
     - mV
     - whole front end, extracted OTA
   * - sweep_monotonic_lo
     - at most 1
     - 0.01023
     - 0.01292
     - 8.026
     - mV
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
