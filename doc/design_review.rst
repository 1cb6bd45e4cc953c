Design review
=============

The plan of the front end was reviewed before the circuits were drawn, against the specification and its locked limits. The reviewers worked concrete cases through the plan at the worst corner and reported only faults that they could show. A second reading of the plan added two more cases. The table keeps each finding with its failing case, its severity, the fix that is now in the design and the test or run that covers it. The status column says where that test stands today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Shorting the OTA's pseudo-resistors in reset joins both first-stage drains, so the reset loop has no reference. At slow_cold, high range, 100 nA and N = 20, IN and OUT run towards a rail and the load-gate node is captured at the wrong current.
     - serious
     - Never a short. The planned matched switched resistors fell short both ways (see the failure log), so a replica half-stage drives the load-gate node while ``fb_rst`` is high and the first stage keeps its full gain. Since R10 the replica drives it whenever the OTA is enabled.
     - ``wake_hi`` and ``wake_lo`` print V(IN) - V(VCM) over the last reset cycle (rows ``reset_capture_hi`` and ``reset_capture_lo``, within 2 mV, met at the three corners). A mismatch set of ``wake_hi`` at slow_cold (10 samples) holds the shift of IN at release within 2 mV (row ``reset_shift_hi_mismatch``, met); V(IN) - V(VCM) itself reaches 7.7 mV there, which is the OTA's input offset, and is listed as unmet. ``loop_rst`` shows the reset loop stable (row ``reset_loop``, 63 deg at slow_cold).
   * - R2
     - An lvt PMOS with its gate clamped only to VDDA leaks 9 to 120 nA at fast_hot, against 50 nA for the whole front end.
     - serious
     - In power-down PMOS gates are clamped to VDDL and NMOS gates to VSSA.
     - ``powerdown`` at every corner at 70 C, with each block's VDDA branch printed.
   * - R3
     - The power row measured dark, but the photocurrent comes from VDDA.
     - minor
     - ``power`` runs in the low range at the half-scale 1 uA.
     - ``power``, with each block's branch printed.
   * - R4
     - A VCM divider filtered for noise (50 pF) settles in about 70 us at slow_cold.
     - minor
     - At most 8 pF of MIM on VCM and an 18 pA noise budget for it.
     - ``benches/blocks/vcm_settle.sp`` at the three corners, ``noise_hi``, ``wake_hi`` at slow_cold.
   * - R5
     - With gmb near 0.32 gm the OTA thermal noise was under-budgeted.
     - minor
     - Budget of about 80 pA in all and at least 160 um2 of gate per input device.
     - ``noise_hi``.
   * - R6
     - The enabled-power items did not add up to their total.
     - minor
     - Every branch is named and the sum is 4.2 uA.
     - ``power`` prints each branch.
   * - R7
     - The low-range output pole near 1.4 MHz leaves 55 to 60 deg at fast_hot.
     - minor
     - 55 deg target in the low range, with more output-stage current if it falls short.
     - ``loop_lo`` at fast_hot.
   * - R8
     - The reset count N has a window that nothing enforced (N = 0 leaves the load-gate node at its clamp rail).
     - minor
     - The sequencer holds reset for at least 16 cycles, and for at least 20 since R18.
     - ``benches/blocks/seq_cosim.sp`` checks N = 24 and M = 38 in d_cosim, and N = 0 and M = 0 raised to the floors. One ``wake_hi`` run at slow_cold with N = 16 gave 32.0 us and 2.03 mV (outside CI). The self-checking RTL bench (``seq_bench``) covers N = 0, 1, 19, 20, 21, 24, 25 and 63 against its cycle model, with no failure.
   * - R9
     - The full scale quoted at typical clips at slow_cold.
     - minor
     - Full scale is quoted at slow_cold (238 nA, 2.38 uA) and the ratio bench stays under 80% of it.
     - ``ratio`` at slow_cold (150 nA and 1.5 uA).
   * - S1
     - In power-down a PMOS gate line clamped to VDDL reaches p+ drains in VDDA wells (the diode-connected IREF PMOS, the OTA load gates through the pseudo-resistors, the output PMOS gate). The drain junctions forward-bias by 1.2 V and VDDL feeds VDDA. The power-down row has only a maximum, so a negative current would pass.
     - serious
     - Every VDDL-clamped gate line is cut from drains and pseudo-resistors in power-down, or clamped to VDDA where that leaks little enough.
     - ``powerdown`` prints VDDL current and each VDDA branch, all positive at the three corners (0.36 nA in all at fast_hot). sign-off fails a figure that meets its maximum only by being negative. In ``tia_bias`` the reference PMOS gate line is cut from its drain by an NMOS switch on ``en_l`` and its wells sit on the gate line, the OTA's load-gate node is clamped to VDDA, and its output PMOS sit under headers gated by ``pd_l``.
   * - S2
     - RANGE had no synchronizer, so a change near a clock edge could reach the range switches outside reset.
     - minor
     - RANGE has its own two-flop synchronizer. The synchronized value is compared with ``rng_hi``, which is loaded on the edge that asserts ``fb_rst`` and drops READY.
     - ``benches/blocks/seq_cosim.sp`` changes RANGE while awake and checks the restart, which runs with N = 0 and M = 0 and so on both floors (20 reset and 34 ready cycles).

Review of the front end as first built
--------------------------------------

The first build was run at the crossings that the specification's ranges allow and read again. Five findings followed, each shown by simulation. Two skew corners (sf_cold and fs_hot) joined the sign-off, and the range ratio now runs its 30 mismatch samples at every corner. The figures below are from ``signoff run signoff/tia.toml`` with the extracted OTA unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R10
     - Out of reset the load-gate node cm had no DC path but leakage. At sf_cold the enabled operating point had d1 and d2 near 20 mV, the high range read 0.51 MOhm and 19.8 kHz, and 100 s of enable moved IN - VCM by -7.8 mV.
     - serious
     - The replica half-stage stays biased and its switch MQW stays closed whenever the OTA is enabled (both gated from ``en_l``), so cm sits on the replica's diode.
     - ``op`` at every corner, from a wake and from the plain ``.op``: the pair keeps at least 4.31 kT/q (sf_cold), the loads 4.53 kT/q (fs_hot), and cm is within 1.33 mV of the drains' mean (rows ``op_*``, met). ``make hold`` at sf_cold for 100 s moved IN - VCM by -0.003 mV and OUT by -0.004 mV with the extracted OTA (outside CI). The planted fault ``replica_in_reset_only`` fails ``op_dc_pair_headroom``.
   * - R11
     - The range ratio was 10.35 to 10.37 at fs_hot and 10.51 at sf_cold, because the first-stage drains sat near a rail and the low-range loop gain fell.
     - serious
     - Loads 45/6, output PMOS 144/1.5 with a 1:6 mirror and a 1.5 pF Miller capacitor, with cm fixed as in R10.
     - ``range_ratio`` at every corner with 30 samples: 10.04 to 10.25, worst at sf_cold (met). The aim of 10.0 within 1% is not reached; the failure log gives the sizings tried.
   * - R12
     - At sf_cold the low range read 9% low at full scale and fell to 0.218 V at 3 uA, because the header and the output PMOS left saturation.
     - serious
     - Header 96/0.35 and output PMOS 144/1.5.
     - ``sweep`` at every corner: linearity to full scale within 0.20% (met), every reading up to twice full scale at or above the full-scale one (met). Strictly monotonic to twice full scale is met in the high range (0.89 mV at most) and not in the low range, where OUT falls by up to 17.2 mV at sf_cold once saturated (listed as unmet, with three recorded attempts).
   * - R13
     - READY rose before OUT had settled for M below about 23, and M = 0 sampled 30% low.
     - minor
     - The sequencer holds READY for at least 25 cycles after release, as it holds reset for at least 16. R15 and R18 raised the floors to 34 and 20. Settling after release took 19.6 us at fs_hot, the slowest corner.
     - ``wake_hi`` and ``wake_lo`` print OUT's error at READY (rows ``ready_settled_*``, within 0.16%, met). One ``wake_hi`` run at slow_cold with M = 0 raised READY at 47.8 us with OUT 0.49% from its final value (outside CI). ``seq_cosim`` checks M = 0 raised to 25.
   * - R14
     - OUT was driven to -0.34 to -0.41 V and IN to about -0.6 V during wake at slow_cold, because the output clamp let go before the output stage was biased.
     - minor
     - A sequencer output ``hold`` keeps the clamp on for 6 cycles after ``ana_en``, and ``tia_ctrl`` drives the clamp gate from VDDL.
     - ``wake_hi`` and ``wake_lo`` print the lowest OUT and IN from EN to READY (rows ``wake_out_floor_*`` and ``wake_in_floor_*``): OUT no lower than -7.3 mV and IN no lower than -114 mV, which is -Iph Rf in power-down (met). ``seq_cosim`` checks the 6 hold cycles.

Review of the whole front end as signed off
-------------------------------------------

The signed-off front end, with the extracted OTA, the model, the sequencer and its flow, was run again at the crossings and read once more. Each finding was shown by simulation at the case named. Figures are from ``signoff sim`` of the named benches with the extracted OTA unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R15
     - At ss, 0.55 V, 70 C with res and cap high and 238 nA in the high range, N = 28 (the top of the window) woke in 60.0 us, and 4 of 10 mismatch samples took longer. With M at its floor of 25, OUT at READY was 1.71% from its final value.
     - serious
     - The window was set again from full-scale wakes at 70 C: N from 20 to 24 and M from 34 to 38, and the RTL floors M at 34. The bench defaults are N = 20 and M = 36.
     - ``wake_hi_full_bottom``, ``wake_hi_full_top``, ``wake_lo_full_bottom`` and ``wake_lo_full_top`` at every corner at 70 C (rows ``wake_full_*`` and ``ready_full_*``), the high range also at the corners' own temperatures, and 10 mismatch samples of ``wake_hi_full_top`` at slow_cold and 70 C (row ``wake_full_hi_top_mismatch``). Worst wake 56.8 us (56.1 to 58.0 us over the samples), worst OUT at READY 0.31%, both at slow_cold and 70 C (met).
   * - R16
     - The next stage samples OUT onto 2 pF, so a sample holds OUT's whole noise band and not only the signal band of the noise row. At tt a ``.noise`` run from 10 Hz to 20 MHz gave 353 uV rms at OUT against 71 uV in the signal band, and kT/C of 2 pF adds 45 uV. ``make ppg`` used the in-band 79 uV of the model, so its pulse signal-to-noise ratio of 16.7 dB read about 13 dB high.
     - serious
     - The model's noise of one sample integrates its input noise density through the closed-loop transimpedance over the whole band and adds kT/C, and ``make ppg`` draws every sample with it. The datasheet gives the noise of one sample as an estimate from a wide-band ``.noise`` run. A filter that limits the noise bandwidth ahead of the sampler is left to a later design. The model also carries the OTA's output impedance, because its low-range bandwidth read 17 to 35% below the transistors' and the noise above the loop's crossover depends on it. ``make ppg`` prints the pulse signal-to-noise ratio per sample and in 0.5 to 5 Hz of the 100 Hz samples.
     - ``sample_noise`` runs ``.noise`` on the sampling capacitor from 10 Hz to 100 GHz with the switch closed (row ``sample_noise_hi``, at most 0.5 mV rms: 299 to 436 uV over the five corners). The model bench compares the model with the same run (row ``model_sample_noise``, within 15%: 4.6 to 7.6%), and its low-range bandwidth with the front end's ``.ac`` (row ``model_bandwidth_lo``, within 10%: 0.02 to 6.5%). All from the last ``signoff run signoff/tia.toml``.
   * - R17
     - Since R10 the replica holds cm through its switch and overrides the pseudo-resistors, so the loads' local common-mode feedback no longer acts, and the README still described it. Over 30 mismatch samples at sf_cold the input pair kept 3.88 to 4.59 kT/q, so 2 of 30 fell under the 4 kT/q floor of the operating-point rows, which ran without mismatch.
     - serious
     - The replica has four input units, two on each input, in the upper row of the input array beside the pair, into four loads, so it shares the pair's centroid. The loads are 50/6, which centres the drains between the pair's floor at sf_cold and the loads' floor at fs_hot, and MN4 is trimmed to 3.4/0.5 so that d1 and d2 sit together. The README and the datasheet describe cm as the replica holds it.
     - The ``op`` rows run 30 mismatch samples at every corner: the pair keeps at least 4.27 kT/q (sf_cold) and the loads 4.29 kT/q (fs_hot), and cm stays within 5.1 mV of the drains' mean (met). The reset capture under mismatch, which is the OTA's input offset, widened with the new replica (see the pending list).
   * - R18
     - The RTL floored N at 16 while the datasheet asked for 20 and called N = 0 a safe strap. In the low range at 2.38 uA the capture at release was far outside the datasheet's 2 mV.
     - minor
     - The RTL floors N at 20. The datasheet gives the low range's capture at full scale as measured, and no longer calls any strap safe beyond what the full-scale rows cover.
     - ``seq_bench`` covers N = 0, 1, 19, 20, 21, 24, 25 and 63 and M = 0, 1, 33, 34, 35, 36, 38 and 63 with no failure; ``seq_cosim`` checks N = 0 raised to 20 and M = 0 to 34. The full-scale wake benches print V(IN) - V(VCM) in the last reset cycle: -6.8 to 28.5 mV in the low range at 70 C (worst at slow_cold with N = 20), and 0.18 to 1.67 mV in the high range (last sign-off run).
   * - R19
     - At 2.4 uA IN fell to -274 mV at slow_cold during power-up, below the -150 mV that ``wake_in_floor_lo`` holds at 1 uA.
     - minor
     - Stated in the datasheet: only the photodiode's own junction is forward-biased, by as much as IN is below VSSA, while the junctions of the front end on IN stay reverse-biased.
     - The full-scale wake benches print the lowest IN and OUT from EN to READY: IN down to -304 mV in the low range at slow_cold and 70 C (-272 mV at 0 C) and -28.4 mV in the high range, OUT no lower than -40 mV (low range, slow_cold, 70 C) and -13.9 mV elsewhere.

Review of the changed reset
---------------------------

The first cut moved away from the plan in one place: there is no reset switch across the feedback network. A switch driven from VDDA measured 659 kOhm at slow_cold, and one driven from VDDL closes a unity-gain loop around the 10 pF photodiode that had 26 deg of margin at slow_cold with the OTA of that time. In reset the low-range force switch closes as well, so the reset loop is the low-range loop in parallel with the high one. Because the OTA's reset now also needs a VDDL-level line, ``tia_ctrl`` makes ``rst_l``. The change was worked through the same way as the plan, by simulation of the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Id
     - Case
     - Result and run
   * - C1
     - Reset-loop stability with both networks switched in, at the worst corner.
     - 63 deg at slow_cold (``loop_rst``).
   * - C2
     - Charge from the low-range force switch at release disturbs IN in the high range.
     - IN moves by -0.86 to -0.58 mV at release over 10 mismatch samples at slow_cold (``reset_shift_hi_mismatch``); the wake stays within 35.8 us.
   * - C3
     - With 1 uA in the low range the reset state is the normal low-range state, so nothing has to settle at release.
     - ``wake_lo`` settles in 13.9 to 20.4 us, within the plan's budget.
   * - C4
     - In power-down ``fb_rst`` is high, so both force switches connect IN to the clamped OTA output through the feedback resistors.
     - ``powerdown`` shows no VDDA branch above 0.32 nA at fast_hot, with every branch positive.

Review of the four-channel plan
-------------------------------

The plan of the four-channel version (four channels on one bias, VCM and sequencer, each with an ambient-light DAC) was read against the specification's rows of that version before it was built. Each finding was worked by hand arithmetic and single-transistor operating points at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R20
     - A source resistor of 0.15 to 0.2 V in each DAC unit left a 25/2 low-threshold unit 7.3 nA instead of 33 nA at ss, 0.55 V, 0 C, so code 30 would cancel well under half of 1 uA of ambient and the high range would clip.
     - serious
     - No degeneration: each unit (40/6) sits behind a source switch of 16/0.35, and a reference loop sets the common gate line in reset. The pulse-to-pulse error that degeneration was to divide is removed by reading the ambient in the same wake.
     - ``alc`` (rows ``alc_full_scale``, ``alc_monotonic``, ``alc_dnl``, 30 mismatch samples at every corner): without mismatch code 63 gives 1.93 to 2.34 uA over the corners (``make plot-dac``); monotonic and DNL met, full scale not met under mismatch (-16.1 to +21.5%). The high range at the cold corners is not met in the whole version (see the pending list).
   * - R21
     - A gate line clamped to VDDL would take about 63 us to slew to its bias on the reference current, and a VDDL-level node on a p+ diffusion in a VDDA n-well would feed VDDA from VDDL.
     - serious
     - The code current is cut at source-side switches whose gates are NAND(bit, enable) on VDDL. The gate line is clamped to VDDA in power-down, and every n-well of the DAC is on VDDA.
     - ``powerdown4`` prints the VDDL current and every VDDA branch, signed (row ``power_down``, not met: 208 nA per channel at fs_hot, 70 C). ``wake4_hi`` runs at the reset floor, N = 20, at every corner.
   * - R22
     - A transimpedance read from the absolute output with 1 uA of ambient and code 30 would need the ambient cancelled to within 2 nA (0.06 LSB).
     - serious
     - ``wake4_hi`` and ``wake4_lo`` read the transimpedance from an LED step after READY with the codes held, so the ambient the code leaves drops out.
     - Rows ``function_typical`` and ``function`` of the four-channel configuration. At tt the farthest channel reads 0.9798 MOhm, just under 0.98, and the cold corners are not met (see the pending list).
   * - R23
     - Four inn bodies add about 0.45 pF each to VCM, so VCM takes 17.4 us to reach 0.5%, and with ambient light the photodiodes start further below VCM.
     - minor
     - VCM's MIM stays at 4 pF, and a 1 MHz probe of the top level reads 7.3 pF on VCM at tt and 7.9 pF at slow_cold with the extracted OTA, inside 8 pF. The reset floor stays at N = 20.
     - ``wake4_hi`` and ``wake4_lo`` print V(IN) - V(VCM) in the last reset cycle and the lowest IN of every channel at every corner, at N = 20.
   * - R35
     - In sleep at 2.38 uA in the low range, the high range's off PMOS has VDDL on its gate and FH below VSSA: 2.20 V at fs_hot.
     - serious
     - Range-switch drivers on rails at VDDA in sleep, clamps driven from VDDA.
     - ``stress`` rows.
