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
     - Each pseudo-resistor is paralleled in reset by a matched switched MOS resistor of a few megohms, never a short.
     - ``wake_hi`` and ``wake_lo`` print V(IN) - V(VCM) over the last reset cycle (rows ``reset_capture_hi`` and ``reset_capture_lo``, within 2 mV). ``loop_rst`` shows the reset loop stable (row ``reset_loop``, 45 deg).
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
     - The sequencer holds reset for at least 16 cycles.
     - ``benches/blocks/seq_cosim.sp`` checks N = 20 and M = 30 in d_cosim. The self-checking RTL bench over N = 0, 1, 15, 16, 28, 63 is not built yet and is listed as pending.
   * - R9
     - The full scale quoted at typical clips at slow_cold.
     - minor
     - Full scale is quoted at slow_cold (238 nA, 2.38 uA) and the ratio bench stays under 80% of it.
     - ``ratio`` at slow_cold (150 nA and 1.5 uA).
   * - S1
     - In power-down a PMOS gate line clamped to VDDL reaches p+ drains in VDDA wells (the diode-connected IREF PMOS, the OTA load gates through the pseudo-resistors, the output PMOS gate). The drain junctions forward-bias by 1.2 V and VDDL feeds VDDA. The power-down row has only a maximum, so a negative current would pass.
     - serious
     - Every VDDL-clamped gate line is cut from drains and pseudo-resistors in power-down, or clamped to VDDA where that leaks little enough.
     - ``powerdown`` prints VDDL current and each VDDA branch. sign-off fails a figure that meets its maximum only by being negative.
   * - S2
     - RANGE had no synchronizer, so a change near a clock edge could reach the range switches outside reset.
     - minor
     - RANGE has its own two-flop synchronizer. The synchronized value is compared with ``rng_hi``, which is loaded on the edge that asserts ``fb_rst`` and drops READY.
     - ``benches/blocks/seq_cosim.sp`` changes RANGE while awake and checks the restart.
