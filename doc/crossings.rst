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
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - fs_hot
     - pass
     - pass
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
     - 4.744
     - 1.032
     - 0.3075
     - 0.3267
     - pass
   * - slow_cold
     - 5.494
     - 1.194
     - 0.3486
     - 0.1759
     - pass
   * - fast_hot
     - 3.894
     - 0.8808
     - 0.2525
     - 0.5031
     - pass
   * - sf_cold
     - 5.439
     - 1.303
     - 0.303
     - 0.1371
     - pass
   * - fs_hot
     - 4.191
     - 0.8365
     - 0.2981
     - 0.4483
     - pass
   * - ss_cold_0v65
     - 5.091
     - 1.042
     - 0.3507
     - 0.2747
     - pass
   * - ff_hot_0v55
     - 4.075
     - 0.8724
     - 0.2508
     - 0.4041
     - pass
   * - ss_hot_0v65
     - 4.612
     - 0.9869
     - 0.2872
     - 0.3793
     - pass
   * - ff_cold_0v55
     - 4.761
     - 1.037
     - 0.3135
     - 0.2969
     - pass
   * - ff_hot_passives_high
     - 3.937
     - 0.8808
     - 0.2525
     - 0.5031
     - pass
   * - ss_cold_passives_low
     - 5.479
     - 1.194
     - 0.3486
     - 0.1759
     - pass
   * - sf_hot
     - 4.651
     - 1.177
     - 0.2393
     - 0.2404
     - pass
   * - fs_cold
     - 4.973
     - 0.9756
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
     - 74.2
     - 73.25
     - 78.6
     - 57.96
     - 58.19
     - 73.62
     - pass
   * - slow_cold
     - 67.56
     - 67.29
     - 72.36
     - 54.31
     - 54.79
     - 58.22
     - pass
   * - fast_hot
     - 77.93
     - 75.64
     - 79.84
     - 54.56
     - 55.12
     - 86.91
     - pass
   * - sf_cold
     - 68.97
     - 64.39
     - 70.36
     - 51.01
     - 51.21
     - 63.62
     - pass
   * - fs_hot
     - 72.37
     - 74.89
     - 79.09
     - 47.9
     - 47.99
     - 62.62
     - pass
   * - ss_cold_0v65
     - 74.85
     - 75.23
     - 80.44
     - 58.46
     - 58.72
     - 76.83
     - pass
   * - ff_hot_0v55
     - 73.56
     - 71.87
     - 77.12
     - 53.04
     - 53.21
     - 69.28
     - pass
   * - ss_hot_0v65
     - 74.07
     - 75.94
     - 81.95
     - 55.5
     - 56.12
     - 65.1
     - pass
   * - ff_cold_0v55
     - 73.56
     - 69.52
     - 74.18
     - 56.66
     - 56.92
     - 78.9
     - pass
   * - ff_hot_passives_high
     - 77
     - 80.46
     - 85.48
     - 54.56
     - 55.12
     - 71.85
     - pass
   * - ss_cold_passives_low
     - 67.99
     - 62.15
     - 66.23
     - 54.31
     - 54.79
     - 69.08
     - pass
   * - sf_hot
     - 69.8
     - 68.35
     - 75.61
     - 51.29
     - 51.52
     - 57.04
     - pass
   * - fs_cold
     - 68.5
     - 67.58
     - 69.9
     - 55.19
     - 55.83
     - 68.75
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
     - 0.01467
     - 0.00133
     - 8.405e-05
     - 4.526
     - 0.2012
     - pass
   * - slow_cold
     - 0.00104
     - 8.439e-05
     - 8.788e-06
     - 3.329
     - 0.1847
     - pass
   * - fast_hot
     - 0.311
     - 0.0279
     - 0.005182
     - 5.61
     - 0.22
     - pass
   * - sf_cold
     - 0.005858
     - 0.0006526
     - 0.0001172
     - 3.255
     - 0.1846
     - pass
   * - fs_hot
     - 0.08184
     - 0.005274
     - 0.0009396
     - 4.407
     - 0.1855
     - pass
   * - ss_cold_0v65
     - 0.001059
     - 8.836e-05
     - 8.457e-06
     - 4.903
     - 0.2178
     - pass
   * - ff_hot_0v55
     - 0.307
     - 0.02699
     - 0.005182
     - 4.26
     - 0.1854
     - pass
   * - ss_hot_0v65
     - 0.1007
     - 0.006915
     - 0.0009343
     - 4.708
     - 0.2199
     - pass
   * - ff_cold_0v55
     - 0.0047
     - 0.0004832
     - 4.932e-05
     - 4.181
     - 0.1846
     - pass
   * - ff_hot_passives_high
     - 0.311
     - 0.0279
     - 0.005182
     - 5.61
     - 0.22
     - pass
   * - ss_cold_passives_low
     - 0.00104
     - 8.439e-05
     - 8.788e-06
     - 3.329
     - 0.1847
     - pass
   * - sf_hot
     - 0.3691
     - 0.03411
     - 0.009671
     - 3.451
     - 0.1853
     - pass
   * - fs_cold
     - 0.0008006
     - 6.133e-05
     - 1.082e-05
     - 3.966
     - 0.1849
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
     - 0.001457
     - 0.2141
     - 3.227
     - 8.744
     - 0.009616
     - pass
   * - slow_cold
     - 0.1109
     - 0.1876
     - 13.15
     - 12.92
     - 0.008422
     - pass
   * - fast_hot
     - 0.03805
     - 0.266
     - 2.421
     - 6.398
     - 0.04786
     - pass
   * - sf_cold
     - 0.03942
     - 0.2193
     - 24.59
     - 12.76
     - 0.008731
     - pass
   * - fs_hot
     - 0.1232
     - 0.3824
     - 2.73
     - 7.099
     - 0.01223
     - pass
   * - ss_cold_0v65
     - 0.07777
     - 0.1354
     - 5.634
     - 12.11
     - 0.01082
     - pass
   * - ff_hot_0v55
     - 0.03805
     - 0.4227
     - 2.595
     - 6.687
     - 0.04118
     - pass
   * - ss_hot_0v65
     - 0.1074
     - 0.1618
     - 3.629
     - 11.17
     - 0.01623
     - pass
   * - ff_cold_0v55
     - 0.0007757
     - 0.1725
     - 2.891
     - 6.57
     - 0.007737
     - pass
   * - ff_hot_passives_high
     - 0.03824
     - 0.192
     - 2.422
     - 7.387
     - 0.04786
     - pass
   * - ss_cold_passives_low
     - 0.01536
     - 0.2741
     - 13.15
     - 11.2
     - 0.008422
     - pass
   * - sf_hot
     - 0.05104
     - 0.2344
     - 6.863
     - 11.59
     - 0.03859
     - pass
   * - fs_cold
     - 0.003398
     - 0.3241
     - 2.78
     - 6.951
     - 0.007341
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
     - 24 within 0.02
     - N = 24 cycles of reset
   * - ``ready_cycles``
     - 38 within 0.02
     - M = 38 cycles to READY
   * - ``t_ready_us``
     - shown
     - EN to READY
   * - ``floor_reset_cycles``
     - 20 within 0.02
     - N below the floor gives 20 cycles of reset
   * - ``floor_ready_cycles``
     - 34 within 0.02
     - M below the floor gives 34 cycles to READY
   * - ``hold_cycles``
     - 6 within 0.02
     - the output clamp holds for 6 cycles after ana_en

.. list-table::
   :header-rows: 1

   * - Case
     - ``failures``
     - ``missing_measures``
     - ``reset_cycles``
     - ``ready_cycles``
     - ``t_ready_us``
     - ``floor_reset_cycles``
     - ``floor_ready_cycles``
     - ``hold_cycles``
     - Verdict
   * - tt
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - slow_cold
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - fast_hot
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - sf_cold
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - fs_hot
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - ss_cold_0v65
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - ff_hot_0v55
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - ss_hot_0v65
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - ff_cold_0v55
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - ff_hot_passives_high
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - ss_cold_passives_low
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - sf_hot
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
   * - fs_cold
     - 0
     - 0
     - 24
     - 38
     - 64.84
     - 20
     - 34
     - 6
     - pass
