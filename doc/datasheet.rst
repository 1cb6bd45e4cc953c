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

During reset the low-range feedback network (100 kOhm with 20 pF) is switched in parallel with the selected one, so the loop stays closed and holds IN at VCM while Cf_hi discharges. The OTA's load-gate node is driven by a replica half-stage whenever the OTA is enabled, because its pseudo-resistors alone would take milliseconds to settle and pass too little current to hold it at sf_cold. A change of RANGE while awake restarts the reset phase and drops READY; the range switches only move inside reset.

N from 16 to 28 meets the wake limit at slow_cold with margin, and M from 25 to 63 raises READY after OUT has settled. A value of N below 16 acts as 16 and a value of M below 25 acts as 25. In the high range at slow_cold, wake_hi gave 32.0 us to 1% with N = 16 and 43.8 us with N = 28, and 50.5 us with N = 28 at fs_hot, the slowest corner after release. With N = 16, V(IN) - V(VCM) in the last reset cycle was 2.03 mV, just outside the 2 mV that the benches hold at N = 20 (0.98 mV). With M strapped to 0 the sequencer raised READY 25 cycles after release, at 47.8 us, when OUT was 0.49% above its final value at slow_cold. Settling after release took 13.1 us at slow_cold and 19.6 us at fs_hot, so the floor of 25 cycles matches the wake budget's 25 us from release to 1%. These runs used ``tia/rundeck`` on copies of ``benches/wake_hi.sp`` with N or M strapped, outside CI. With the low range's full scale of 2.38 uA, N = 16 captured IN 35 to 37 mV from VCM at slow_cold, so N should be at least 20. Even at N = 20 that case captured IN 2.1 to 6.0 mV from VCM at fast_hot, sf_cold and fs_hot, against under 1.5 mV at the 1 uA of the wake rows.

Performance
-----------

Every row below is from ``signoff run signoff/tia.toml`` with the OTA extracted from its layout and the other leaves from their schematics, and the two OTA rows from ``signoff run signoff/ota.toml``. The corners are tt (0.6 V, 27 C), slow_cold (ss, 0.55 V, 0 C, res and cap high), fast_hot (ff, 0.65 V, 70 C, res and cap low), sf_cold (sf, 0.55 V, 0 C) and fs_hot (fs, 0.55 V, 70 C). The power-down row runs each corner's process and supply at 70 C. A row with mismatch samples gives the spread of its samples, and the stretch rows (offset, THD) run at tt only.

.. include:: results.rst

The transimpedance follows the sheet resistance of res_high_po, which is why it spans 0.88 to 1.11 MOhm over the corners. The range ratio sits above 10 because the low range has less loop gain at DC, most at sf_cold, where the first-stage drains sit lowest. The noise is a ``.noise`` figure of the enabled, unclocked front end. The sampling switch is held closed in every bench, so no clocked noise is included.

Two rows are not met. Under mismatch, V(IN) - V(VCM) in the last reset cycle is the OTA's own input offset, up to 3.35 mV at slow_cold, and the design has no offset trim. Above full scale in the low range OUT would have to rise beyond VDDA, so the output stage saturates and OUT then falls by the photocurrent times the resistance of the output path, up to 17.2 mV at sf_cold. No reading above full scale falls below the full-scale reading, so an overload never reads as a smaller signal.

Supply current
--------------

Enabled, low range, 1 uA of photocurrent, tt (``power``). The photocurrent itself comes from VDDA through the OTA's output stage.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (uA)
   * - tia_ota, with the 1 uA photocurrent
     - 4.42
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
     - sf_cold
     - fs_hot
   * - tia_ota
     - 0.150
     - 0.087
     - 0.267
     - 0.317
     - 0.070
   * - tia_bias
     - 0.014
     - 0.007
     - 0.028
     - 0.034
     - 0.005
   * - tia_vcm
     - 0.004
     - 0.001
     - 0.016
     - 0.011
     - 0.001
   * - tia_ctrl
     - 0.001
     - 0.0003
     - 0.006
     - 0.004
     - 0.0003
   * - tia_fb
     - 0.0002
     - 0.0002
     - 0.0002
     - 0.0002
     - 0.0002
   * - VDDL
     - 0.030
     - 0.007
     - 0.161
     - 0.085
     - 0.016

Plots
-----

.. image:: img/transimpedance_hi.png

.. image:: img/loop_gain.png

.. image:: img/wake.png

The plots are made by ``make plots`` (``doc/plots.py``) from tt runs of ``ac_hi``, ``loop_hi``, ``loop_lo``, ``loop_rst``, ``wake_hi`` and ``wake_lo`` on the schematic netlists. The OTA output is clamped to VSSA until 6 cycles after ``ana_en``, so OUT stays within a few millivolts of VSSA while the blocks start.

OTA layout
----------

.. image:: img/ota_layout.png

``tia_ota`` measures 17,115 um2 (``tia_ota.area_um2`` from ``signoff run signoff/ota.toml``). The input units sit in one deep n-well in the order D A B B A D, each in its own p-well, so both inputs have equal well area. The PMOS loads sit in two n-wells by body net, D 1A 2B | 2A 1B D. DRC in KLayout and Magic is clean and netgen LVS matches the schematic. The image is drawn from the GDS by ``layout/plot.py``.

Corner crossings
----------------

Every block bench was run at the five corners and at eight crossings of process, temperature, supply and passives (``make crossings``), and no block missed a criterion. The table is in ``doc/crossings.rst``.
