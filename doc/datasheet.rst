dally-tia datasheet
===================

dally-tia converts the current of a PPG photodiode into a voltage for the next stage's sampling capacitor. The photodiode cathode connects to IN and its anode to VSSA. The OTA holds IN at VCM (VDDA/3) while the photocurrent flows through the feedback resistor, so OUT rises with light: OUT = VCM + Iph x Rf. The front end is off between LED pulses and wakes within 60 us of EN.

Every figure in this sheet comes from the schematic netlists simulated in ngspice. The figures in the tables were printed by ``signoff run signoff/tia.toml`` unless another run is named. No layout is drawn yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 0.55 to 0.65 V
     - analog rail
   * - VDDL
     - supply
     - 1.6 to 1.95 V
     - logic rail, for the range-switch drivers and power-down clamps
   * - IN
     - input
     - VCM
     - photodiode cathode
   * - OUT
     - output
     - VCM to VDDA - 0.1 V
     - Kelvin-sensed output, into the sampling switch and 2 pF
   * - IREF
     - input
     - 100 nA
     - bias current sunk from the pin by the chip reference
   * - ana_en, fb_rst, rng_hi, hold
     - input
     - VDDL logic
     - from the wake sequencer

The sequencer ``tia_wake_seq`` has ``clk``, ``rst_n``, ``en``, ``range_hi``, ``n[5:0]`` and ``m[5:0]`` in, and ``ana_en``, ``fb_rst``, ``rng_hi``, ``hold`` and ``ready`` out.

Operation
---------

When EN rises, the sequencer synchronizes it and raises ``ana_en`` on the third clock edge. The bias, VCM and OTA start from their clamped power-down state. The sequencer holds ``fb_rst`` for max(N, 16) cycles of the 1 MHz clock, then releases it, and raises READY max(M, 25) cycles later. With N = 20 and M = 30, READY comes 52.8 us after EN (``benches/blocks/seq_cosim.sp`` and the wake benches).

The OTA output is clamped to VSSA by ``hold`` in power-down and for 6 cycles after ``ana_en`` rises, because until the output stage is biased nothing else sinks the photocurrent that flows through Rf. ``tia_ctrl`` drives the clamp gate from VDDL, so OUT stays within a few millivolts of VSSA. In power-down IN sits at -Iph x Rf, which is -114 mV in the low range at 1 uA and slow_cold. The output stage is biased 4 to 5 us after ``ana_en`` at tt and slow_cold. Released after 4 cycles, the clamp let OUT fall to -111 mV at slow_cold with 2.38 uA in the low range. A longer hold leaves the reset loop less time to bring IN back to VCM, and with 8 cycles the same case captured IN 5.8 mV off VCM.

During reset the low-range feedback network (100 kOhm with 20 pF) is switched in parallel with the selected one, so the loop stays closed and holds IN at VCM while Cf_hi discharges. The OTA's load-gate node is driven by a replica half-stage while ``fb_rst`` is high, because its pseudo-resistors alone would take milliseconds. A change of RANGE while awake restarts the reset phase and drops READY; the range switches only move inside reset.

N from 16 to 28 meets the wake limit at slow_cold with margin, and M from 25 to 63 raises READY after OUT has settled. A value of N below 16 acts as 16 and a value of M below 25 acts as 25. In the high range at slow_cold, wake_hi gave 32.0 us to 1% with N = 16 and 43.8 us with N = 28, and 50.5 us with N = 28 at fs_hot, the slowest corner after release. With N = 16, V(IN) - V(VCM) in the last reset cycle was 2.03 mV, just outside the 2 mV that the benches hold at N = 20 (0.98 mV). With M strapped to 0 the sequencer raised READY 25 cycles after release, at 47.8 us, when OUT was 0.49% above its final value at slow_cold. Settling after release took 13.1 us at slow_cold and 19.6 us at fs_hot, so the floor of 25 cycles matches the wake budget's 25 us from release to 1%. These runs used ``tia/rundeck`` on copies of ``benches/wake_hi.sp`` with N or M strapped, outside CI.

Performance
-----------

Figures at the three corners. tt is 0.6 V and 27 C, slow_cold is ss at 0.55 V and 0 C with res and cap high, fast_hot is ff at 0.65 V and 70 C with res and cap low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - bandwidth, high range (kHz)
     - at least 25
     - 50.5
     - 41.0
     - 63.2
     - ac_hi
   * - phase margin, high range (deg)
     - at least 50
     - 71.0
     - 68.6
     - 70.4
     - loop_hi
   * - phase margin, low range (deg)
     - at least 50
     - 70.5
     - 61.9
     - 74.5
     - loop_lo
   * - phase margin in reset (deg)
     - at least 45
     - 72.9
     - 63.2
     - 76.9
     - loop_rst
   * - wake-up to 1%, high range, 100 nA (us)
     - at most 60
     - 32.9
     - 35.8
     - 30.6
     - wake_hi
   * - wake-up to 1%, low range, 1 uA (us)
     - at most 60
     - 17.1
     - 20.4
     - 13.9
     - wake_lo
   * - V(IN) - V(VCM) in the last reset cycle, high / low range (mV)
     - within 2
     - 0.57 / -0.65
     - 1.18 / -1.26
     - 0.42 / -1.17
     - wake_hi, wake_lo
   * - transimpedance after READY, high range (MOhm)
     - 0.98 to 1.02 at tt
     - 0.995
     - 1.107
     - 0.873
     - wake_hi
   * - input noise, high range, 10 Hz to 25 kHz (nA rms)
     - at most 0.2
     - 0.073
     - 0.070
     - 0.081
     - noise_hi
   * - power-down current at 70 C (nA)
     - at most 50
     - 0.20
     - 0.11
     - 0.36
     - powerdown

The transimpedance follows the sheet resistance of res_high_po, which is why it spans 0.87 to 1.11 MOhm over the corners. The noise is a ``.noise`` figure of the enabled, unclocked front end. The sampling switch is held closed in every bench, so no clocked noise is included.

At tt only:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Bench
   * - enabled power, low range at 1 uA (uW)
     - at most 4
     - 3.29
     - power
   * - range ratio over 30 mismatch samples
     - 9.7 to 10.3
     - 10.06 to 10.13
     - ratio
   * - output offset, 3 sigma of 30 mismatch samples (mV), stretch
     - at most 15
     - 10.0
     - offset
   * - THD at 150 mV peak and 1 kHz, high range (dB), stretch
     - at most -46
     - -64.3
     - thd

The range ratio sits above 10 because the low range has less loop gain at DC. Without mismatch, at tt, the ratio bench reads 0.9956 MOhm and 98.67 kOhm, a ratio of 10.09 (``tia/rundeck benches/ratio.sp tt 27``).

Supply current
--------------

Enabled, low range, 1 uA of photocurrent, tt (``power``). The photocurrent itself comes from VDDA through the OTA's output stage.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (uA)
   * - tia_ota, with the 1 uA photocurrent
     - 4.58
   * - tia_bias, with the 100 nA reference
     - 0.39
   * - tia_vcm
     - 0.50
   * - tia_fb, tia_ctrl
     - under 0.001
   * - VDDL
     - 0.000003

Power-down at 70 C (``powerdown``), in nA. Every VDDA branch is positive, so the logic rail feeds no current into the analog rail through a clamp.

.. list-table::
   :header-rows: 1

   * - Branch
     - tt
     - slow_cold
     - fast_hot
   * - tia_ota
     - 0.180
     - 0.104
     - 0.313
   * - tia_bias
     - 0.014
     - 0.007
     - 0.028
   * - tia_vcm
     - 0.004
     - 0.001
     - 0.016
   * - tia_ctrl
     - 0.001
     - 0.0003
     - 0.006
   * - tia_fb
     - 0.0002
     - 0.0002
     - 0.0002
   * - VDDL
     - 0.027
     - 0.007
     - 0.138

Plots
-----

.. image:: img/transimpedance_hi.png

.. image:: img/loop_gain.png

.. image:: img/wake.png

The plots are made by ``make plots`` (``doc/plots.py``) from tt runs of ``ac_hi``, ``loop_hi``, ``loop_lo``, ``loop_rst``, ``wake_hi`` and ``wake_lo``. During the first microseconds of a wake OUT dips below VSSA, because the photocurrent pulls IN down through the feedback network before the OTA is biased. The bench photodiode is a capacitor with a shunt resistor, so it has no forward junction to stop the dip.

Not yet characterized
---------------------

The corner crossings (slow and cold against fast and hot at low supply, passives against transistors) have not been run on the joined front end, the output swing has not been swept to full scale, and the power at 0 and 3 uA has not been recorded. These stand on the pending list with the model, the sequencer's RTL bench and flow, and the OTA layout.
