Corner crossings of the blocks
==============================

``make crossings`` ran the block benches bias_startup, ota_loop, ota_power, fb_ratio, vcm_settle, ctrl_levels and seq_cosim once each on the schematic netlists, at the 5 sign-off corners and at 8 crossings of process, temperature, supply and passives, and held their figures to the criteria in ``tools/crossings.toml``.

A failed cell reads FAIL with its figure, or with the reason when there is no figure (run, missing, not finite, measure failed). A figure without a limit is shown but not judged.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Temperature
     - VDDA
     - VDDL
     - Res and cap
     - Kind
   * - tt
     - tt
     - 27 C
     - 0.6 V
     - 1.8 V
     - typical
     - sign-off corner
   * - slow_cold
     - ss
     - 0 C
     - 0.55 V
     - 1.6 V
     - high
     - sign-off corner, slow and cold
   * - fast_hot
     - ff
     - 70 C
     - 0.65 V
     - 1.95 V
     - low
     - sign-off corner
   * - sf_cold
     - sf
     - 0 C
     - 0.55 V
     - 1.6 V
     - typical
     - sign-off corner
   * - fs_hot
     - fs
     - 70 C
     - 0.55 V
     - 1.95 V
     - typical
     - sign-off corner
   * - ss_cold_0v65
     - ss
     - 0 C
     - 0.65 V
     - 1.6 V
     - high
     - slow and cold at high supply
   * - ff_hot_0v55
     - ff
     - 70 C
     - 0.55 V
     - 1.95 V
     - low
     - fast and hot at low supply
   * - ss_hot_0v65
     - ss
     - 70 C
     - 0.65 V
     - 1.6 V
     - high
     - slow and hot at high supply
   * - ff_cold_0v55
     - ff
     - 0 C
     - 0.55 V
     - 1.95 V
     - low
     - fast and cold at low supply
   * - ff_hot_passives_high
     - ff
     - 70 C
     - 0.65 V
     - 1.95 V
     - high
     - fast transistors, res and cap high
   * - ss_cold_passives_low
     - ss
     - 0 C
     - 0.55 V
     - 1.6 V
     - low
     - slow transistors, res and cap low
   * - sf_hot
     - sf
     - 70 C
     - 0.55 V
     - 1.6 V
     - typical
     - skew corner at the other temperature
   * - fs_cold
     - fs
     - 0 C
     - 0.55 V
     - 1.95 V
     - typical
     - skew corner at the other temperature

Verdicts
--------

.. list-table::
   :header-rows: 1

   * - Case
     - tia_bias (bias_startup)
     - tia_ota (ota_loop)
     - tia_ota (ota_power)
     - tia_fb (fb_ratio)
     - tia_vcm (vcm_settle)
     - tia_ctrl (ctrl_levels)
     - tia_wake_seq (seq_cosim)
   * - tt
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - slow_cold
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - fast_hot
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - sf_cold
     - pass
     - FAIL
     - pass
     - pass
     - pass
     - pass
     - pass
   * - fs_hot
     - pass
     - FAIL
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ss_cold_0v65
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ff_hot_0v55
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ss_hot_0v65
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ff_cold_0v55
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ff_hot_passives_high
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ss_cold_passives_low
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - sf_hot
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - fs_cold
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass

bias_startup (tia_bias)
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``t_vbn1_us``
     - at most 10
     - vbn1 within 1% inside its 10 us share of the reset phase
   * - ``t_vbp2_us``
     - at most 10
     - vbp2 within 1% inside the same 10 us
   * - ``vbn1_v``
     - 0.05 to VDDA - 0.05
     - the bias line stays 50 mV or more inside the rails
   * - ``vbp2_v``
     - 0.05 to VDDA - 0.05
     - the bias line stays 50 mV or more inside the rails

.. list-table::
   :header-rows: 1

   * - Case
     - ``t_vbn1_us``
     - ``t_vbp2_us``
     - ``vbn1_v``
     - ``vbp2_v``
     - Verdict
   * - tt
     - 3.822
     - 1.04
     - 0.3075
     - 0.3267
     - pass
   * - slow_cold
     - 4.441
     - 1.228
     - 0.3486
     - 0.1759
     - pass
   * - fast_hot
     - 3.102
     - 0.8706
     - 0.2525
     - 0.5031
     - pass
   * - sf_cold
     - 4.63
     - 1.459
     - 0.303
     - 0.1371
     - pass
   * - fs_hot
     - 3.331
     - 0.8352
     - 0.2981
     - 0.4483
     - pass
   * - ss_cold_0v65
     - 4.108
     - 1.052
     - 0.3507
     - 0.2747
     - pass
   * - ff_hot_0v55
     - 3.233
     - 0.8667
     - 0.2508
     - 0.4041
     - pass
   * - ss_hot_0v65
     - 3.701
     - 0.9938
     - 0.2872
     - 0.3793
     - pass
   * - ff_cold_0v55
     - 3.833
     - 1.039
     - 0.3135
     - 0.2969
     - pass
   * - ff_hot_passives_high
     - 3.133
     - 0.8705
     - 0.2525
     - 0.5031
     - pass
   * - ss_cold_passives_low
     - 4.427
     - 1.228
     - 0.3486
     - 0.1759
     - pass
   * - sf_hot
     - 3.762
     - 1.194
     - 0.2393
     - 0.2404
     - pass
   * - fs_cold
     - 3.986
     - 0.9788
     - 0.3591
     - 0.3416
     - pass

ota_loop (tia_ota)
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``pm_hi_deg``
     - at least 50
     - the specification's phase margin
   * - ``pm_lo_deg``
     - at least 50
     - the specification's phase margin
   * - ``pm_rst_deg``
     - at least 45
     - the reset-phase loop, with the photodiode on IN
   * - ``gain_hi_db``
     - at least 40
     - loop gain at 1 Hz, the DC operating point held
   * - ``gain_lo_db``
     - at least 40
     - loop gain at 1 Hz, range ratio within 1%
   * - ``f_unity_hi_khz``
     - shown
     - loop crossing, high range

.. list-table::
   :header-rows: 1

   * - Case
     - ``pm_hi_deg``
     - ``pm_lo_deg``
     - ``pm_rst_deg``
     - ``gain_hi_db``
     - ``gain_lo_db``
     - ``f_unity_hi_khz``
     - Verdict
   * - tt
     - 72.33
     - 71.05
     - 73.79
     - 48.11
     - 47.78
     - 90.56
     - pass
   * - slow_cold
     - 65.77
     - 61.1
     - 63.72
     - 45.64
     - 45.19
     - 70.88
     - pass
   * - fast_hot
     - 76.6
     - 76.9
     - 78.4
     - 43.33
     - 43.32
     - 107.3
     - pass
   * - sf_cold
     - 128.1
     - 87.44
     - 58
     - FAIL 4.883
     - FAIL 14.16
     - 13.84
     - FAIL
   * - fs_hot
     - 72.87
     - 74.53
     - 77.01
     - FAIL 34.79
     - FAIL 34.71
     - 75.77
     - FAIL
   * - ss_cold_0v65
     - 72.39
     - 69.29
     - 71.79
     - 49.3
     - 48.95
     - 95.38
     - pass
   * - ff_hot_0v55
     - 72.9
     - 73.64
     - 76.12
     - 41.22
     - 40.93
     - 84.12
     - pass
   * - ss_hot_0v65
     - 71.49
     - 71.89
     - 76.52
     - 47.12
     - 46.9
     - 79.84
     - pass
   * - ff_cold_0v55
     - 72.43
     - 69.25
     - 70.96
     - 46.48
     - 46.23
     - 97.08
     - pass
   * - ff_hot_passives_high
     - 75.28
     - 80.16
     - 83.7
     - 43.33
     - 43.32
     - 88.07
     - pass
   * - ss_cold_passives_low
     - 66.01
     - 55.64
     - 57
     - 45.64
     - 45.19
     - 84.7
     - pass
   * - sf_hot
     - 68.32
     - 66.6
     - 70.54
     - 43.13
     - 42.41
     - 69.06
     - pass
   * - fs_cold
     - 69.28
     - 66.85
     - 67.79
     - 44.71
     - 44.81
     - 85.46
     - pass

ota_power (tia_ota)
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``ota_pd_na``
     - -0.001 to 12
     - the OTA's 12 nA share of the power-down budget, and no current back into VDDA
   * - ``bias_pd_na``
     - -0.001 to 4
     - the bias's 4 nA share of the power-down budget, and no current back into VDDA
   * - ``bias_vddl_pd_na``
     - shown
     - VDDL current of the bias in power-down
   * - ``ota_on_ua``
     - shown
     - enabled OTA current, 3.3 uA budgeted
   * - ``out_on_v``
     - 0.333333 x VDDA within 0.015
     - dark output at VCM within the specification's 15 mV offset

.. list-table::
   :header-rows: 1

   * - Case
     - ``ota_pd_na``
     - ``bias_pd_na``
     - ``bias_vddl_pd_na``
     - ``ota_on_ua``
     - ``out_on_v``
     - Verdict
   * - tt
     - 0.01639
     - 0.00133
     - 1.349e-05
     - 4.373
     - 0.2009
     - pass
   * - slow_cold
     - 0.001236
     - 8.439e-05
     - 6.548e-06
     - 2.43
     - 0.1848
     - pass
   * - fast_hot
     - 0.3135
     - 0.0279
     - 0.0007309
     - 6.842
     - 0.2186
     - pass
   * - sf_cold
     - 0.006334
     - 0.0006526
     - 6.57e-06
     - 2.245
     - 0.1844
     - pass
   * - fs_hot
     - 0.08395
     - 0.005274
     - 0.0007311
     - 5.03
     - 0.188
     - pass
   * - ss_cold_0v65
     - 0.00126
     - 8.837e-05
     - 6.295e-06
     - 3.929
     - 0.2175
     - pass
   * - ff_hot_0v55
     - 0.3088
     - 0.02699
     - 0.0007312
     - 5.048
     - 0.1851
     - pass
   * - ss_hot_0v65
     - 0.1056
     - 0.006915
     - 0.0007291
     - 4.323
     - 0.2185
     - pass
   * - ff_cold_0v55
     - 0.004996
     - 0.0004832
     - 8.282e-06
     - 4.355
     - 0.1845
     - pass
   * - ff_hot_passives_high
     - 0.3135
     - 0.0279
     - 0.0007309
     - 6.844
     - 0.2186
     - pass
   * - ss_cold_passives_low
     - 0.001236
     - 8.439e-05
     - 6.548e-06
     - 2.428
     - 0.1848
     - pass
   * - sf_hot
     - 0.3772
     - 0.03411
     - 0.0007294
     - 3.046
     - 0.1845
     - pass
   * - fs_cold
     - 0.0009419
     - 6.134e-05
     - 8.302e-06
     - 3.892
     - 0.1856
     - pass

fb_ratio (tia_fb)
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``gain_ratio``
     - 10 within 1%
     - range ratio within 1%, the network's share of the 3%
   * - ``bw_hi_khz``
     - at least 25
     - the specification's bandwidth from the network alone
   * - ``rt_hi_mohm``
     - shown
     - high-range transimpedance
   * - ``rt_lo_kohm``
     - shown
     - low-range transimpedance

.. list-table::
   :header-rows: 1

   * - Case
     - ``gain_ratio``
     - ``bw_hi_khz``
     - ``rt_hi_mohm``
     - ``rt_lo_kohm``
     - Verdict
   * - tt
     - 10
     - 40.73
     - 1
     - 100
     - pass
   * - slow_cold
     - 10
     - 32.62
     - 1.116
     - 111.6
     - pass
   * - fast_hot
     - 10
     - 52.2
     - 0.8801
     - 88.01
     - pass
   * - sf_cold
     - 10
     - 41.25
     - 0.9877
     - 98.77
     - pass
   * - fs_hot
     - 10
     - 39.77
     - 1.024
     - 102.4
     - pass
   * - ss_cold_0v65
     - 10
     - 32.62
     - 1.116
     - 111.6
     - pass
   * - ff_hot_0v55
     - 10
     - 52.2
     - 0.8801
     - 88.01
     - pass
   * - ss_hot_0v65
     - 10
     - 31.45
     - 1.157
     - 115.7
     - pass
   * - ff_cold_0v55
     - 10
     - 54.14
     - 0.8486
     - 84.86
     - pass
   * - ff_hot_passives_high
     - 10
     - 30.95
     - 1.175
     - 117.5
     - pass
   * - ss_cold_passives_low
     - 10
     - 55.01
     - 0.8354
     - 83.54
     - pass
   * - sf_hot
     - 10
     - 39.77
     - 1.024
     - 102.4
     - pass
   * - fs_cold
     - 10
     - 41.25
     - 0.9877
     - 98.77
     - pass

vcm_settle (tia_vcm)
--------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``t_settle_us``
     - at most 15
     - VCM within 0.5% in 15 us
   * - ``vcm_ratio``
     - 0.333333 within 1%
     - VCM is VDDA/3
   * - ``i_pd_vdda_na``
     - -0.001 to 2
     - the VCM's 2 nA share of the power-down budget, and no current back into VDDA
   * - ``v_pd_mv``
     - at most 5
     - VCM clamped to VSSA in power-down
   * - ``i_on_ua``
     - shown
     - divider current, 0.5 uA budgeted

.. list-table::
   :header-rows: 1

   * - Case
     - ``t_settle_us``
     - ``vcm_ratio``
     - ``i_pd_vdda_na``
     - ``v_pd_mv``
     - ``i_on_ua``
     - Verdict
   * - tt
     - 10.53
     - 0.3331
     - 0.0008734
     - 7.568e-06
     - 0.4994
     - pass
   * - slow_cold
     - 12.61
     - 0.3329
     - 0.0005556
     - 5.401e-07
     - 0.4103
     - pass
   * - fast_hot
     - 8.61
     - 0.3331
     - 0.01629
     - 0.0002102
     - 0.615
     - pass
   * - sf_cold
     - 10.4
     - 0.333
     - 0.0006723
     - 4.235e-06
     - 0.4636
     - pass
   * - fs_hot
     - 10.78
     - 0.3331
     - 0.001987
     - 7.686e-05
     - 0.4471
     - pass
   * - ss_cold_0v65
     - 12.62
     - 0.3324
     - 0.0006565
     - 1.688e-07
     - 0.4841
     - pass
   * - ff_hot_0v55
     - 8.61
     - 0.3331
     - 0.0141
     - 0.0003792
     - 0.5204
     - pass
   * - ss_hot_0v65
     - 13.09
     - 0.3325
     - 0.001989
     - 2.495e-05
     - 0.467
     - pass
   * - ff_cold_0v55
     - 8.301
     - 0.3332
     - 0.0007156
     - 6.228e-06
     - 0.5398
     - pass
   * - ff_hot_passives_high
     - 13.27
     - 0.3332
     - 0.01629
     - 0.0002122
     - 0.4606
     - pass
   * - ss_cold_passives_low
     - 8.184
     - 0.3328
     - 0.0005556
     - 5.031e-07
     - 0.5477
     - pass
   * - sf_hot
     - 10.78
     - 0.333
     - 0.01167
     - 0.0002969
     - 0.4469
     - pass
   * - fs_cold
     - 10.39
     - 0.3331
     - 0.0005577
     - 8.364e-07
     - 0.4638
     - pass

ctrl_levels (tia_ctrl)
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``level_err_pct``
     - at most 2
     - every output within 2% of its rail
   * - ``force_lo_dip_pct``
     - at most 5
     - force_lo holds its switch on through range changes
   * - ``t_edge_vdda_ns``
     - at most 100
     - 10 to 90% edges within a tenth of the 1 MHz clock period
   * - ``t_edge_vddl_ns``
     - at most 100
     - 10 to 90% edges within a tenth of the 1 MHz clock period
   * - ``i_pd_vdda_na``
     - -0.001 to 5
     - the control's 5 nA share of the power-down budget, and no current back into VDDA

.. list-table::
   :header-rows: 1

   * - Case
     - ``level_err_pct``
     - ``force_lo_dip_pct``
     - ``t_edge_vdda_ns``
     - ``t_edge_vddl_ns``
     - ``i_pd_vdda_na``
     - Verdict
   * - tt
     - 4.24e-06
     - 0.2612
     - 3.571
     - 3.301
     - 0.0006627
     - pass
   * - slow_cold
     - 5.875e-06
     - 0.1226
     - 13.19
     - 3.291
     - 0.0005506
     - pass
   * - fast_hot
     - 9.833e-06
     - 0.3276
     - 3.034
     - 3.513
     - 0.006583
     - pass
   * - sf_cold
     - 1.081e-05
     - 0.1163
     - 24.59
     - 3.356
     - 0.0005922
     - pass
   * - fs_hot
     - 4.574e-06
     - 0.3301
     - 3.247
     - 3.48
     - 0.0008801
     - pass
   * - ss_cold_0v65
     - 5.875e-06
     - 0.1226
     - 5.724
     - 3.292
     - 0.0006507
     - pass
   * - ff_hot_0v55
     - 1.285e-05
     - 0.3276
     - 3.276
     - 3.513
     - 0.00566
     - pass
   * - ss_hot_0v65
     - 7.7e-06
     - 0.1182
     - 3.627
     - 3.298
     - 0.0009283
     - pass
   * - ff_cold_0v55
     - 2.831e-06
     - 0.2941
     - 3.216
     - 3.431
     - 0.0006179
     - pass
   * - ff_hot_passives_high
     - 9.833e-06
     - 0.3276
     - 3.034
     - 3.513
     - 0.006583
     - pass
   * - ss_cold_passives_low
     - 5.875e-06
     - 0.1226
     - 13.19
     - 3.291
     - 0.0005506
     - pass
   * - sf_hot
     - 2.646e-05
     - 0.1196
     - 6.905
     - 3.3
     - 0.004392
     - pass
   * - fs_cold
     - 3.269e-06
     - 0.3046
     - 3.139
     - 3.478
     - 0.0005511
     - pass

seq_cosim (tia_wake_seq)
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - ``failures``
     - at most 0
     - the bench's own checks of every edge
   * - ``missing_measures``
     - at most 0
     - every edge was found
   * - ``reset_cycles``
     - 20 within 0.02
     - N = 20 cycles of reset
   * - ``ready_cycles``
     - 30 within 0.02
     - M = 30 cycles to READY
   * - ``t_ready_us``
     - shown
     - EN to READY

.. list-table::
   :header-rows: 1

   * - Case
     - ``failures``
     - ``missing_measures``
     - ``reset_cycles``
     - ``ready_cycles``
     - ``t_ready_us``
     - Verdict
   * - tt
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - slow_cold
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - fast_hot
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - sf_cold
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - fs_hot
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - ss_cold_0v65
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - ff_hot_0v55
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - ss_hot_0v65
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - ff_cold_0v55
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - ff_hot_passives_high
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - ss_cold_passives_low
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - sf_hot
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
   * - fs_cold
     - 0
     - 0
     - 20
     - 30
     - 52.84
     - pass
