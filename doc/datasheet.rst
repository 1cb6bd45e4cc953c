dally-tia datasheet
===================

dally-tia converts the current of a PPG photodiode into a voltage for the next stage's sampling capacitor. It runs from a 0.6 V analog rail on SKY130, gives 1 MOhm (high range) or 100 kOhm (low range) of transimpedance with at least 25 kHz of bandwidth, and draws under 4 uW while awake at 0.6 V and 27 C. Between LED pulses it is powered down, and a small sequencer on the 1.8 V logic rail wakes it within 60 us of EN and raises READY when OUT can be sampled.

The photodiode cathode connects to IN and its anode to VSSA. The OTA holds IN at VCM (VDDA/3) while the photocurrent flows through the feedback resistor, so OUT rises with light: OUT = VCM + Iph x Rf. The OTA is a two-stage amplifier whose input pair is bulk-driven, gate-biased and tail-less. A body-to-gate interface drives a class-AB output stage, so the output can source the low range's full scale from a 0.6 V rail. The common-mode level of the first stage is set by a replica of it, described under Operation.

Block diagram
-------------

::

                VDDL 1.8 V                               VDDA 0.6 V
   EN, RANGE -> tia_wake_seq -- ana_en, fb_rst, rng_hi, hold --> tia_ctrl -- pd, en_l, pd_l, rst_l,
   CLK 1 MHz    N[5:0], M[5:0]                                     (level shift)  hi, lo, force_lo --> blocks
                READY <--
   IREF ------> tia_bias -- vbn1 --> tia_ota <-- vcm -- tia_vcm
                                       |  ^
   IN (photodiode) --------------------+--|--- tia_fb (1M or 100k, 4 pF or 20 pF, Kelvin TGs) --> OUT
                                                                      sampling switch and 2 pF

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ``tia_wake_seq``
     - SystemVerilog sequencer on VDDL: EN and RANGE synchronizers, reset and READY counters with floors
   * - ``tia_ctrl``
     - VDDL inverters that drive the power-down clamps and the reset, range-switch drivers on two rails that sit at VDDA in sleep and move to VDDL during the wake, and a VDDA inverter for the output clamps
   * - ``tia_bias``
     - subthreshold mirror from IREF to the input pair's gate bias ``vbn1``
   * - ``tia_vcm``
     - poly divider to VDDA/3 with 4 pF of MIM decoupling, off in power-down
   * - ``tia_ota``
     - bulk-driven two-stage Miller OTA with class-AB output, drawn in Magic
   * - ``tia_fb``
     - res_high_po unit array (1 MOhm and 100 kOhm), cap_mim_m3_1 feedback capacitors, reset and Kelvin range switches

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
     - logic rail, for the sequencer, the level shifters and the power-down clamps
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
   * - CLK
     - input
     - VDDL logic
     - 1 MHz sequencer clock
   * - RST_N
     - input
     - VDDL logic
     - asynchronous reset of the sequencer, low active
   * - EN
     - input
     - VDDL logic
     - wakes the front end; asynchronous to CLK
   * - RANGE
     - input
     - VDDL logic
     - high selects 1 MOhm, low 100 kOhm; asynchronous to CLK
   * - N[5:0], M[5:0]
     - input
     - VDDL logic
     - reset cycles and READY delay (floors 20 and 34)
   * - READY
     - output
     - VDDL logic
     - OUT has settled and may be sampled

The analog part (``dally_tia`` in ``spice/dally_tia.spice``) takes ``ana_en``, ``fb_rst``, ``rng_hi`` and ``hold`` from the sequencer (``tia_wake_seq``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 0.55
     - 0.6
     - 0.65
     - V
   * - VDDL
     - 1.6
     - 1.8
     - 1.95
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - IREF
     -
     - 100
     -
     - nA
   * - CLK
     -
     - 1
     -
     - MHz
   * - Photodiode capacitance (bench model, 1 GOhm shunt)
     -
     - 10
     -
     - pF
   * - Load (sampling switch and capacitor)
     -
     - 2
     -
     - pF
   * - Photocurrent, high range (full scale at slow_cold)
     - 0
     -
     - 238
     - nA
   * - Photocurrent, low range (full scale at slow_cold)
     - 0
     -
     - 2.38
     - uA

Electrical characteristics
--------------------------

Every row below is from ``signoff run signoff/tia.toml`` with the OTA extracted from its layout and the other leaves from their schematics with estimated wire loads, and the two OTA rows from ``signoff run signoff/ota.toml``. Min and max are taken over the five corners and every mismatch sample, and typ is the tt figure (the median of the samples for a mismatch row). The corners are tt (0.6 V, 27 C), slow_cold (ss, 0.55 V, 0 C, res and cap high), fast_hot (ff, 0.65 V, 70 C, res and cap low), sf_cold (sf, 0.55 V, 0 C) and fs_hot (fs, 0.55 V, 70 C). The power-down row runs each corner's process and supply at 70 C. The stretch rows (offset, THD) run at tt only, and the sequencer's rows are logic runs with no analog corner. The figures by corner are in the last section.

.. include:: electrical.rst

The transimpedance follows the sheet resistance of res_high_po, which is why it spans 0.88 to 1.11 MOhm over the corners. The range ratio sits above 10 because the low range has less loop gain at DC, most at sf_cold, where the first-stage drains sit lowest. The noise is a ``.noise`` figure of the enabled, unclocked front end, its input-referred density integrated from 10 Hz to 25 kHz. The sampling switch is held closed in every bench, so no clocked noise is included. The low range has no noise row. At 1 uA it reads 0.450 to 0.603 nA rms over the five corners (``benches/noise_lo.sp`` through ``tia/rundeck`` at each corner, extracted OTA).

Two rows are not met. Under mismatch, V(IN) - V(VCM) in the last reset cycle is the OTA's own input offset, up to 7.67 mV at slow_cold over 10 samples, and the design has no offset trim. Above full scale in the low range OUT would have to rise beyond VDDA, so the output stage saturates and OUT then falls by the photocurrent times the resistance of the output path, up to 8.0 mV at sf_cold. No reading above full scale falls below the full-scale reading, so an overload never reads as a smaller signal.

Noise of one sample
~~~~~~~~~~~~~~~~~~~

The noise rows above cover the signal band, 10 Hz to 25 kHz. The next stage samples OUT onto 2 pF behind its switch, though, and a sample holds all of OUT's noise that the switch and capacitor pass, together with the switch's own kT/C. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise of one sample is an estimate: the rms of a ``.noise`` run on the sampling capacitor with the switch closed, from 10 Hz to 100 GHz (bench ``sample_noise``). The switch, about 0.8 kOhm at tt, puts the corner of its 2 pF at 72 to 116 MHz over the corners, so the sweep ends three decades above it, and the same run to 1 GHz reads under 0.02% lower. The kT/C of 2 pF (45.5 uV at 27 C) is part of the figure. Most of the noise comes from the loop itself between 25 kHz and 1 MHz, where the OTA's noise sees a noise gain of about 1 + Cpd/Cf before the loop rolls off.

The figures below are from ``sample_noise`` in the last ``signoff run signoff/tia.toml`` at each of the five corners with the extracted OTA. The high range runs at 100 nA and the low range at 1 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - One sample, high range (uV rms)
     - One sample, low range (uV rms)
     - OUT, 10 Hz to 25 kHz, high range (uV rms)
     - Switch corner (MHz)
   * - tt
     - 366.1
     - 231.3
     - 81.4
     - 100
   * - slow_cold
     - 299.0
     - 194.8
     - 85.7
     - 72
   * - fast_hot
     - 435.9
     - 272.0
     - 81.6
     - 116
   * - sf_cold
     - 325.2
     - 205.9
     - 78.9
     - 100
   * - fs_hot
     - 383.0
     - 243.4
     - 99.0
     - 90

The row ``sample_noise_hi`` holds the high range to 0.5 mV rms at every corner. That is about one LSB of a 10-bit conversion of the 0.45 V output span (0.44 mV), so a sample's noise does not waste the converter's resolution. A filter that limits OUT's noise bandwidth ahead of the sampler would bring a sample down towards the signal band's figure. The front end has none.

Operation
---------

When EN rises, the sequencer synchronizes it and raises ``ana_en`` on the third clock edge. The bias, VCM and OTA start from their clamped power-down state. The sequencer holds ``fb_rst`` for max(N, 20) cycles of the 1 MHz clock, then releases it, and raises READY max(M, 34) cycles later.

The OTA output is clamped to VSSA by ``hold`` in power-down and for 6 cycles after ``ana_en`` rises, because until the output stage is biased nothing else sinks the photocurrent that flows through Rf. Two clamps do it, the OTA's own and a 96 um one in ``tia_fb``, and the photocurrent reaches them through the force switches. So in sleep IN, FL and OUT sit below VSSA. At the low range's full scale (2.38 uA) IN sits at -284 mV and OUT at -19 mV at slow_cold, and at -240 mV and -3 mV at tt (``signoff sim signoff/tia.toml stress``, figures ``in_sleep_lo_mv`` and ``out_sleep_lo_mv``, extracted OTA). At 1 uA the wake rows hold IN above -150 mV and OUT above -50 mV.

The kit's 1.8 V devices are rated for 1.95 V between any two terminals, and VDDL reaches 1.95 V at fast_hot and fs_hot. So no gate that touches a node below VSSA may sit at VDDL. ``tia_ctrl`` drives the output clamps from VDDA, and it runs the range-switch drivers from two rails of its own. The NMOS gates come from ``vn``, which sits at VDDA while ``hold`` is high. When ``hold`` falls, a weak header ramps ``vn`` to VDDL over about 3 us on 1 pF, so the gates reach VDDL only after the OTA has lifted OUT and FL above VSSA, and a second header holds it stiff from the end of the reset. The PMOS off level comes from ``vp``, which sits at VDDA until the reset ends, because the other range's force node follows IN until the reset loop has brought IN up to VCM. The force switches close in sleep with only VDDA on their gates, which is why the low range's is 48 um wide and the high range's 8 um, enough to keep OUT within 10 mV of VSSA at 1 uA at slow_cold in either range. The drivers on the two rails pull up through a low-threshold PMOS of L = 1 um and an NMOS beside it. The NMOS lifts the line quickly while the rail sits at VDDA, and the long PMOS keeps the drivers' leakage from VDDL to about 30 nA at fs_hot while the rail sits at VDDL. In every operating point of sleep and of the awake ranges, dark and at full scale, no MOSFET sees more than VDDL (row ``device_voltage``). Over a wake at full scale, averaged over 2 ns, the worst is 1.81 V at tt and 1.964 V at fast_hot and fs_hot, where VDDL is the rating itself and logic edges lift a VDDL node a few millivolts above the rail (rows ``device_voltage_wake_hi`` and ``device_voltage_wake_lo``, out of reach there and on the pending list). A node held at VDDL by an on PMOS of resistance R and coupled by an edge of amplitude dV through C rises above the rail by an area of about C dV R, 3 mV over 2 ns for a minimum gate, whatever the speed of the edge. At the eight corner crossings of ``tools/crossings.toml`` every operating point also stays at VDDL (``tia/rundeck benches/stress.sp`` with the extracted OTA).

During reset the low-range feedback network (100 kOhm with 20 pF) is switched in parallel with the selected one, so the loop stays closed and holds IN at VCM while Cf_hi discharges. The OTA's load-gate node cm is driven by a replica of the first stage whenever the OTA is enabled. The replica has four input units, two with their bodies on IN and two on VCM, into four diode-connected loads of the same size as the first stage's loads, and its diode node joins cm through a small switch. The pseudo-resistors from each drain to cm are over 100 GOhm, so they would take milliseconds to settle and pass too little current to hold cm at sf_cold, and the replica overrides them. The loads' local common-mode feedback therefore does not act. The first-stage drains settle where the loads carry the pair's current with cm on their gates, which is the replica's diode voltage, VDDA less the source-gate voltage of a load. Because d1 also drives the output PMOS, the output stage's idle current stays in ratio with the loads at every corner. A change of RANGE while awake restarts the reset phase and drops READY, and the range switches only move inside reset.

That voltage moves with the PMOS threshold, from about 0.11 V at sf_cold to about 0.42 V at fs_hot at 0.55 V, so without mismatch the drains keep only about 15 mV beyond the 4 kT/q that the input pair needs at sf_cold and the loads need at fs_hot. The load size centres the drains between those two floors. The replica's units on both inputs average the pair's mismatch, and the output mirror's ratio is trimmed so that d1 and d2 sit together. Over 30 mismatch samples at each of the five corners the input pair keeps at least 4.27 kT/q (sf_cold) and the loads 4.29 kT/q (fs_hot), 6 and 9 mV beyond their floors (``signoff sim signoff/tia.toml op``, extracted OTA). In power-down cm and the replica's diode node are clamped to VDDA. The two loads on d1 are 0.6% narrower than those on d2, which gives the OTA about +0.9 mV of input offset. That centres the reset capture between the high range, where the output stage is nearly idle, and the low range at 1 uA, where it must source the photocurrent.

Sequencer timing
----------------

.. image:: img/sequencer.png

The diagram is the ``benches/blocks/seq_cosim.sp`` run at tt (``make plots``), with the sequencer's RTL in d_cosim through Verilator. The first wake uses N = 24 and M = 38, the top of the window below. At 70 us RANGE rises while awake, so the sequencer loads ``rng_hi``, drops READY and re-enters reset, this time with N = M = 0, which the floors raise to 20 and 34 cycles.

.. list-table::
   :header-rows: 1

   * - Interval
     - Cycles of CLK
     - At 1 MHz, N = 20, M = 36
   * - EN to ``ana_en``
     - 2 to 3 (synchronizer)
     - 2.8 us
   * - ``ana_en`` to ``hold`` low
     - 6
     - 6 us
   * - ``ana_en`` to ``fb_rst`` low (reset)
     - max(N, 20)
     - 20 us
   * - ``fb_rst`` low to READY
     - max(M, 34)
     - 36 us
   * - EN to READY
     - 2 to 3 + max(N, 20) + max(M, 34)
     - 58.8 us
   * - RANGE to ``rng_hi`` and ``fb_rst`` high
     - 2 to 3 (synchronizer)
     - 2.8 us
   * - EN low to ``ana_en`` low
     - 2 to 3 (synchronizer)
     - 2.8 us

The window of N and M is set by wakes at full scale (238 nA in the high range, 2.38 uA in the low range) at 70 C, where OUT settles slowest after release. The high range sets both ends. At slow_cold and 70 C its OUT reaches the 1% band about 17 us after release, overshoots by 2.6% at about 23 us and comes back into the band about 30 us after release. The low range's loop stays closed across release, because the reset loop is the low-range loop itself, so its wake (17 to 27 us) does not depend on N and OUT at READY is within 0.001% of final.

N must be at least 20. With N = 16, V(IN) - V(VCM) in the last reset cycle was 2.03 mV in the high range at slow_cold with 100 nA, and N = 16 captured IN 35 to 37 mV from VCM at the low range's full scale. N at most 24 keeps the high range's wake about 3 us inside 60 us: 56.5 us at slow_cold and 70 C, and 55.7 to 57.7 us over 10 mismatch samples there. N = 28 took 60.0 us at the same case with the OTA as first signed off, and 4 of 10 samples took longer. M must be at least 34, which leaves OUT about 5 us more than it needs after release. The worst pairing is N = 24 with M = 34, where OUT at READY was 0.32% from its final value at slow_cold and 70 C. M = 25 gave 1.7% there with the OTA as first signed off. A larger M only delays READY, and the window stops at 38 so that READY comes at most 65 us after EN.

.. list-table::
   :header-rows: 1

   * - Pin
     - Floor
     - Window
     - Reason
   * - N
     - 20
     - 20 to 24
     - IN settled at VCM before release (floor), wake within 60 us at full scale and 70 C (top)
   * - M
     - 34
     - 34 to 38
     - OUT within 1% of final at READY at full scale and 70 C (floor), READY within 65 us of EN (top)

The rows below come from the four full-scale wake benches, each at every corner with its process and supply at 70 C, and the high range's also at the corners' own temperatures (fast_hot and fs_hot are at 70 C already). ``wake_*_full_bottom`` straps N = 20 and M = 34, and ``wake_*_full_top`` N = 24 and M = 38. Each figure is from the last ``signoff run signoff/tia.toml``, with the OTA extracted from its layout and the other leaves from their schematics. The rows ``wake_full_*`` and ``ready_full_*`` in ``signoff/tia.toml`` hold them to 60 us and 1%.

.. list-table::
   :header-rows: 1

   * - Bench, temperature
     - Figure
     - tt
     - slow_cold
     - fast_hot
     - sf_cold
     - fs_hot
   * - ``wake_hi_full_bottom``, 70 C
     - wake (us)
     - 45.23
     - 52.34
     - 40.00
     - 47.43
     - 46.55
   * -
     - OUT at READY (%)
     - -0.122
     - 0.283
     - -0.002
     - -0.243
     - -0.170
   * - ``wake_hi_full_top``, 70 C
     - wake (us)
     - 49.22
     - 56.53
     - 44.00
     - 51.43
     - 50.55
   * -
     - OUT at READY (%)
     - -0.069
     - 0.024
     - 0.008
     - -0.171
     - -0.115
   * - ``wake_hi_full_bottom``, own temperature
     - wake (us)
     - 43.33
     - 48.15
     - 40.00
     - 44.58
     - 46.55
   * -
     - OUT at READY (%)
     - -0.069
     - -0.027
     - -0.002
     - -0.128
     - -0.170
   * - ``wake_hi_full_top``, own temperature
     - wake (us)
     - 47.32
     - 52.21
     - 44.00
     - 48.57
     - 50.55
   * -
     - OUT at READY (%)
     - -0.027
     - -0.074
     - 0.008
     - -0.052
     - -0.115
   * - ``wake_lo_full_bottom`` and ``wake_lo_full_top``, 70 C
     - wake (us)
     - 19.17
     - 25.76
     - 15.92
     - 22.91
     - 19.66
   * -
     - OUT at READY (%)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000

The mismatch set (``wake_full_hi_top_mismatch``, 10 samples of ``wake_hi_full_top`` at slow_cold and 70 C) woke in 55.7 to 57.7 us. The pairing N = 24, M = 34 was run outside CI with ``signoff sim signoff/tia.toml wake_hi_full_top --at temp=70 --at m_strap=34`` at every corner, and OUT at READY was -0.12% (tt), 0.32% (slow_cold), 0.00% (fast_hot), -0.24% (sf_cold) and -0.17% (fs_hot). The former top N = 28 was run the same way with ``--at n_strap=28`` before the OTA's replica grew.

Sequencer verification
~~~~~~~~~~~~~~~~~~~~~~

``tia_wake_seq`` is checked in Icarus Verilog against a cycle model of its own, written from the sequence above (``rtl/tb/tia_wake_seq_tb.sv``, bench ``seq_bench``). The testbench times 64 wakes over N = 0, 1, 19, 20, 21, 24, 25, 63 and M = 0, 1, 33, 34, 35, 36, 38, 63 in both ranges, changes RANGE at every reset age, while settling and while awake, drives EN and RANGE pulses shorter than the two-flop synchronizer, asserts reset in every state, and ends with 20,000 random cycles from a fixed seed. Every output is compared with the model in every cycle, 155,886 comparisons with no failure. The reset test (``seq_reset``) releases reset from power-up and from each state with the registers made unknown, and finds no unknown output in 1,332 samples.

The sequencer is placed and routed by the stock OpenROAD flow for sky130hd (``flow/run.sh``, bench ``flow``), timed at the slow (1.6 V, 100 C) and fast (1.95 V, -40 C) Liberty corners with a 5% derate on every delay and a 1 MHz clock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack
     - 796.82 ns
   * - Worst hold slack
     - 0.11 ns
   * - Violations after detailed routing
     - 0
   * - Placed cell area (19 flip-flops)
     - 1,478 um2

The figures are from ``make seq-bench``, ``make seq-reset`` and ``make flow`` on the RTL with the floors of 20 and 34. ``signoff run signoff/tia.toml`` runs the same three benches.

Application notes
-----------------

Sampling after READY
~~~~~~~~~~~~~~~~~~~~

Sample OUT on the first CLK edge after READY, and keep the LED on from before EN until the sample is taken, because the wake benches settle OUT with the photocurrent present. READY rises 56 to 65 us after EN with N and M in the window, so a 400 us LED pulse (100 Hz at 4% duty) leaves ample time for several samples. The sampling switch and its 2 pF are part of every bench, so the kick of the switch is included in the settled value. Keep the sampling switch closed from before EN until the sample is taken, as every bench does. A switch that first closes at READY onto a discharged capacitor needs more time than one CLK cycle to settle.

Choosing N and M
~~~~~~~~~~~~~~~~

N = 20 and M = 36 are the defaults of the benches. Strap N and M inside the window. A larger N lets IN settle closer to VCM before release, at the cost of wake time, and above 24 the high range's wake at full scale comes within a few microseconds of 60 us at slow_cold and 70 C (60.0 us with N = 28). A larger M only delays READY. Values below the floors are raised to them, so N = M = 0 gives the bottom of the window (N = 20, M = 34), which the ``wake_*_full_bottom`` rows cover at full scale. The low range's capture at full scale still depends on N, as the next section shows.

Reset capture at full scale
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the high range the reset holds IN within 2 mV of VCM at full scale without mismatch: 0.17 to 1.66 mV over the five corners at 70 C and at their own temperatures, with N = 20 and N = 24 (last ``signoff run signoff/tia.toml``). Under mismatch the capture carries the OTA's own offset, as at half scale (see the pending list).

In the low range the capture at full scale is not within 2 mV. IN starts from -Iph x Rf below VSSA (down to -298 mV), and at slow_cold the reset loop has not brought it all the way to VCM by release. The table gives V(IN) - V(VCM) over the last reset cycle in mV, from ``wake_lo_full_bottom`` (N = 20) and ``wake_lo_full_top`` (N = 24) with the extracted OTA, at 70 C from the last ``signoff run signoff/tia.toml`` and at the own temperatures of tt, slow_cold and sf_cold from ``signoff sim`` with ``--at temp=``. fast_hot and fs_hot sit at 70 C in both rows of a pair. The low range's loop stays closed through release and carries IN on to VCM, so its wake and OUT at READY are not affected (see the window table above).

.. list-table::
   :header-rows: 1

   * - N, temperature
     - tt
     - slow_cold
     - fast_hot
     - sf_cold
     - fs_hot
   * - 20, 70 C
     - -1.89
     - 27.84
     - -1.68
     - -6.89
     - -4.94
   * - 24, 70 C
     - -1.68
     - 1.97
     - -1.64
     - -5.12
     - -5.86
   * - 20, own temperature
     - -1.47
     - 10.98
     - -1.68
     - -6.21
     - -4.94
   * - 24, own temperature
     - -1.04
     - -4.29
     - -1.64
     - -5.03
     - -5.86

Input excursion at full scale
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In power-down and for the first 6 cycles after ``ana_en``, OUT is clamped to VSSA and the photocurrent flows through Rf, so IN sits at -Iph x Rf below VSSA. At full scale the lowest IN from EN to READY is -21.0 to -28.3 mV in the high range and -207 to -298 mV in the low range (``wake_*_full_*`` at 70 C, lowest at slow_cold; -29.1 mV and -285 mV at slow_cold and 0 C). OUT stays within 9 mV of VSSA except in the low range at slow_cold, where it sits at -20 to -36 mV in sleep, the drop across the output clamps and the low-range force switch with VDDA on their gates. The ``wake_in_floor_lo`` row holds IN above -150 mV at the bench's 1 uA, not at full scale.

Only the photodiode's own junction is forward-biased there, by as much as IN is below VSSA. The junctions of the front end on IN stay reverse-biased: IN is the p-well of the OTA's inn input units, whose sources sit at VSSA and drains at d2, and that p-well sits in a deep n-well on VDDA. The feedback network touches IN with poly resistors and MIM capacitors only. The bench's photodiode is a capacitor with a shunt resistor and has no junction, so the forward current of a real photodiode is not simulated. That current flows from VSSA into IN beside Rf and can only lift IN towards VSSA.

Range changes
~~~~~~~~~~~~~

RANGE may change at any time. While awake, a change drops READY and runs the whole reset and READY count again with the current N and M, so the first sample in the new range comes max(N, 20) + max(M, 34) cycles after the synchronized edge. While waking, a change restarts the reset count. The range switches only move inside reset, so OUT never sees a range step with the loop released.

Overload and power-down
~~~~~~~~~~~~~~~~~~~~~~~

Up to twice full scale the reading stays at or above the full-scale reading in both ranges (``sweep_overload_hi`` and ``sweep_overload_lo``), so an overload is seen as full scale. In power-down every node is clamped to a rail, IREF is opened and VCM is off, and the analog rail draws under 0.5 nA at 70 C (0.45 nA at sf_cold, last sign-off run).

Typical performance
-------------------

Every plot below is made by ``make plots`` (``doc/plots.py``), which runs the named benches through ``tia/rundeck`` at the five corners with the OTA extracted from its layout, except where tt alone is named.

.. image:: img/transimpedance.png

Transimpedance against frequency in each range (``ac_hi``, ``ac_lo``).

.. image:: img/loop_gain.png

Loop gain and phase at tt in each range and in reset, by Tian's method (``loop_hi``, ``loop_lo``, ``loop_rst``).

.. image:: img/noise.png

Input-referred current noise density (``noise_hi``, ``noise_lo``).

.. image:: img/wake.png

Wake-up from EN with light present (``wake_hi`` with 100 nA, ``wake_lo`` with 1 uA).

.. image:: img/sweep.png

Photocurrent swept to twice full scale (``sweep``).

.. image:: img/ppg.png

A 10 s wrist PPG record played through the behavioural model of one channel at tt with the extracted OTA (``make model OTA=extracted && make ppg``), with 100 Hz LED pulses at 4% duty. The record carries a 72 bpm pulse with its dicrotic notch (2% of 100 nA of LED light), respiration at 0.25 Hz and 1 uA of room light drifting by about 10%, which the channel's DAC cancels as the section on the four-channel version describes. Every wake reads OUT with the LED off at READY and with it on 25 us later, each read with the model's noise of one sample at its code (410 uV rms at tt, see Noise of one sample) from a fixed seed, and the lower trace is their difference. The model recovered the heart rate as 72.1 bpm. The pulse signal-to-noise ratio is -0.5 dB per sample (the pulse's rms against the noise of one difference) and 8.8 dB in 0.5 to 5 Hz of the 100 Hz samples, the band in which light-to-digital PPG converters quote it. Without room light and with one read per wake the same model gave 3.0 and 14.0 dB.

Supply current
--------------

Enabled, low range, 1 uA of photocurrent, tt (``power``). The photocurrent itself comes from VDDA through the OTA's output stage.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (uA)
   * - tia_ota, with the 1 uA photocurrent
     - 4.95
   * - tia_bias, with the 100 nA reference
     - 0.39
   * - tia_vcm
     - 0.50
   * - tia_fb, tia_ctrl
     - under 0.001
   * - VDDL
     - 0.0001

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
     - 0.172
     - 0.099
     - 0.312
     - 0.371
     - 0.082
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
     - 0.011
     - 0.005
     - 0.038
     - 0.030
     - 0.005
   * - tia_fb
     - 0.0002
     - 0.0002
     - 0.0002
     - 0.0002
     - 0.0002
   * - VDDL
     - 0.027
     - 0.007
     - 0.131
     - 0.078
     - 0.015

Schematics
----------

.. image:: img/ota_schematic.png

The OTA as drawn in xschem (``xschem/tia_ota.sch``). The bias, VCM and control leaves are drawn the same way, and the feedback network's regular array of resistor and capacitor units is typed out by ``xschem/gen/tia_fb.py``. xschem prints the sheet only on an X display, so ``make schematic-png`` runs it under ``xvfb-run`` (Debian package xvfb). ``make schematic-compare REF=<commit>`` netlists the leaves of a reference commit and of the working tree and compares them device by device (model, nets and every parameter) and with netgen. Against the commit before the leaves were drawn, all five leaves gave the same circuit and netgen matched each uniquely.

OTA layout
----------

.. image:: img/ota_layout.png

``tia_ota`` measures 14,627 um2 (``tia_ota.area_um2`` from ``signoff run signoff/ota.toml``). The input units sit in one deep n-well in two rows in the columns D A B B A D, each column in its own p-well, so both inputs have equal well area. The lower row is the input pair and the upper row the replica's input units, so the two share one centroid. The PMOS loads sit in two n-wells by body net, D 1A 2B | 2A 1B D, and the replica's loads two by two in their own n-well beside the deep n-well. DRC in KLayout and Magic is clean and netgen LVS matches the schematic. The image is drawn from the GDS by ``layout/plot.py`` (``make plots``).

Four-channel version
--------------------

``dally_tia4`` puts four channels of the front end on one ``tia_bias``, one ``tia_vcm`` and one sequencer, and gives each channel an ambient-light cancellation DAC, ``tia_alc``. The DAC sources into IN the ambient photocurrent that the photodiode sinks, so only the LED's part flows through Rf. The host measures the ambient with the LED off and writes a 6-bit code for each channel.

::

   EN, RANGE, CH_EN[3:0] --> tia4_seq (tia_wake_seq, one output stage, channel enables and codes latched at reset)
   ALC0..ALC3[5:0]            |  ana_en[3:0], fb_rst, rng_hi, hold, code0..code3 (VDDL)
   CLK, N, M     READY <--    v
   IREF --> tia_bias --vbn1--> 4 x { tia_disable, tia_ctrl, tia_ota, tia_fb, tia_alc } <-- vcm -- tia_vcm
   ana_en[3:0] --> tia_any --> tia_ctrl (shared): bias and VCM on while any channel is enabled

Each channel has its own ``tia_ctrl``, ``tia_ota`` (the drawn one in sign-off), ``tia_fb`` and ``tia_alc``. ``tia_disable`` holds a disabled channel in reset with its output clamped while the others run, and ``tia_any`` turns the shared blocks off only when all four channels are off. A disabled channel's OTA also takes ``vbn1`` through a switch in ``tia_disable`` that opens and clamps the channel's line. On the shared line its input pair would stay on and pull d1 low, the output PMOS would then join the header's drain to the clamped output below VSSA, and the header would see 1.961 V at fs_hot with VDDL on its gate. With the switch, every MOSFET stays at VDDL with one channel disabled at the low range's full scale while the others run, and with all four asleep (rows ``device_voltage_channels`` and ``device_voltage_sleep`` of ``signoff/tia4.toml``).

Ports of dally_tia4
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDDA, VSSA, VDDL
     - supply
     - 0.55 to 0.65 V, 1.6 to 1.95 V
     - as in ``dally_tia``
   * - IN0 to IN3
     - input
     - VCM
     - photodiode cathodes
   * - OUT0 to OUT3
     - output
     - VCM to VDDA - 0.1 V
     - each into its own sampling switch and 2 pF
   * - IREF
     - input
     - 100 nA sunk
     - one reference for all four channels and their DACs
   * - ana_en0 to ana_en3, fb_rst, rng_hi, hold
     - input
     - VDDL logic
     - from ``tia4_seq``
   * - code0_0 to code3_5
     - input
     - VDDL logic
     - the latched DAC codes from ``tia4_seq``, LSB first

Sequencer registers
~~~~~~~~~~~~~~~~~~~

``tia4_seq`` wraps ``tia_wake_seq`` unchanged and adds these inputs. Each is sampled on the clock edge at which the sequencer enters its reset phase, which is the wake from off and a RANGE change while enabled. A value written during a pulse therefore takes effect at the next wake, and a DAC never changes while its feedback is released.

.. list-table::
   :header-rows: 1

   * - Input
     - Width
     - Function
   * - ``ch_en``
     - 4
     - channel k is powered while ``ch_en[k]`` was set at the last entry into reset; ``ana_en[k]`` = ``ana_en`` and the latched bit
   * - ``alc0`` to ``alc3``
     - 6 each
     - DAC code of each channel, 33.3 nA per LSB with IREF = 100 nA, code 63 about 2.1 uA

Every output of ``tia4_seq`` passes one register stage, because the stock flow keeps ``tia_wake_seq`` as its own module and the latch cannot share its edge. EN and RANGE reach every output one cycle later than in the single channel, 3 to 4 cycles from an asynchronous EN, and the wake is 1 us longer. The outputs keep their timing relative to one another.

DAC
~~~

The DAC has 63 low-threshold PMOS units (40/6 each) from VDDA into IN, in binary groups of 1 to 32, each group behind its own source switch. The switches' gates are NAND(code bit, enable) on VDDL, so power-down cuts the code current at the sources and every n-well stays on VDDA. In reset a reference loop on the channel's own replica units, fed from ``vbn1``, sets the units' common gate line, and at release a bypass switch opens so that the gate line is held behind a pseudo-resistor filter for the whole pulse.

.. image:: img/dac.png

The plot is ``make plot-dac``: the DAC's current with IN held at VDDA/3 in reset, at the five corners with the extracted OTA's leaves, and the DNL of five fixed mismatch seeds at each corner (``benches/model/alc.sp`` through ``tia/rundeck``). Without mismatch code 63 gives 2.10 uA at tt, 1.94 uA at slow_cold, 2.30 uA at fast_hot, 1.93 uA at sf_cold and 2.34 uA at fs_hot, within 12% of 2.1 uA, and the five seeds keep the DNL within 0.24 LSB at every corner. Over 30 mismatch samples at each corner in sign-off the DAC stays monotonic with its DNL inside 0.5 LSB (rows ``alc_monotonic`` and ``alc_dnl``), but its full scale spans -16.1 to +21.5% of 2.1 uA, and 55 of the 150 samples fall outside the 10% of ``alc_full_scale``, so the reference's mismatch needs more area (see the pending list).

Crosstalk
~~~~~~~~~

A 238 nA LED step on channel 0, after READY with every channel awake, moved the other channels' outputs by at most -64.3 dB of channel 0's step at tt and -62.1 dB at fast_hot, but -55.0 dB at slow_cold and -56.3 dB at sf_cold, so the project's -60 dB row is not met at the cold corners (bench ``crosstalk`` of ``signoff run signoff/tia4.toml``). The coupling runs through VCM and ``vbn1``, which every channel shares.

Application note: reading ambient light in the same wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each wake reads OUT twice. The first read is taken at READY with the LED off, and the second after the LED has been on for about 25 us (six Rf Cf time constants of the high range). Their difference is the LED's signal. The DAC's current is held from its reset to the end of the pulse, so whatever ambient the code leaves and the DAC's own error from that reset are the same in both reads and drop out. That error changes from pulse to pulse, because the gate line holds the noise it had at release, and it is too slow to filter at a 100 Hz pulse rate. The model estimates that error from a ``.noise`` run of the gate line in reset (its noise above 50 Hz times the units' transconductance): 8.2 nA rms at code 30 and tt (``make model OTA=extracted``). That is about twenty times the kT/C of the plan, because the reference loop's own noise up to about 1 MHz is held, not only the line's kT/C. It is removed by the second read, as the record below shows, but a single read with the LED on would carry it.

Choose the first code from an LED-off read in the low range with code 0, since 1 uA of ambient alone would take the high range past its full scale: code = round((OUT - VCM) / (100 kOhm x 33.3 nA)). After that, each wake's LED-off read in the high range gives the next code as the present code plus round((OUT - VCM) / (1 MOhm x 33.3 nA)). The code written in one wake is latched at the next one. The two reads stay inside the output swing as long as the ambient left over is between about -150 nA and the full scale less the LED's current, which is several LSB either way.

``make model && make ppg`` plays this scheme through the model with 1 uA of ambient drifting by about 10% over seconds, on top of the record described above. At tt the model recovered the 72 bpm pulse as 72.1 bpm, the codes stayed between 29 and 34 and no read left the output swing. The pulse signal-to-noise ratio of the difference is -0.5 dB per sample (the pulse's rms against the noise of one difference of two reads, each with 410 uV rms) and 8.8 dB in 0.5 to 5 Hz of the 100 Hz samples (``make model OTA=extracted && make ppg``, the figure above).

Behavioural model
-----------------

The model (``tia/model.py``) carries each range as a small-signal loop and the wake as a short simulation of the same loop through the sequencer's edges. Its parameters are fitted at each corner from block runs that the model bench makes itself through the sign-off netlists, with the extracted OTA (``tia/model_bench.py``, decks in ``benches/model``). ``make model`` makes the same runs at one corner and writes ``build/model/params.json``, and ``make ppg`` plays the record above through it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - As implemented
     - Fitted from
   * - Feedback
     - Zf = 1 / (s Cf + 1 / (Rf (1 + s tauR))), tauR the lag of the distributed poly resistor
     - tia_fb around an ideal amplifier (``fb``)
   * - IN capacitance
     - Cin = Cpd + Cota + Cfb + Cw, with Cpd = 10 pF and Cw = 5 fF
     - OTA input current (``ota_open``), IN admittance of tia_fb with its force node held (``fb``)
   * - OTA
     - a source A (v+ - v(IN)) behind Zo, A = A0 / (1 + s A0 / wu) x (1 + s / wz) / ((1 + s / wp2)(1 + s / wp3)(1 + s / wp4))
     - ``ota_open``, least squares on the complex response from 0.1 Hz to 3 MHz, with the loading of tia_fb taken out through Zo
   * - OTA output impedance
     - Zo = (Zhf + (Zdc - Zhf) / (1 + s / wo)) / (1 + s / wr), with the sampling switch and its 2 pF
     - ``ota_open``, a test current into OUT with the share that tia_fb takes read by an ammeter, 10 Hz to 10 MHz
   * - Closed loop
     - nodal analysis of IN and OUT: ZT = (A - Zo / Zf) / D, D = (Yin + 1/Zf)(1 + Zo / Zf) + A / Zf - Zo / Zf^2, Yin = 1/Rsh + s Cin, Rsh = 1 GOhm
     -
   * - Noise density
     - in^2 = iRf^2 + (ew^2 (1 + fc/f) (1 + (f/fz)^2) / (1 + (f/fp)^2) + evcm^2 / (1 + (f/fvcm)^2)) x abs(1/Zf + 1/Rsh + j 2 pi f Cin)^2
     - ``fb``, ``vcm`` and ``ota_noise`` (``.noise``), the OTA's white level and 1/f corner from 10 Hz to 25 kHz and its step (fz, fp) from 25 kHz to 1 MHz
   * - Noise of one sample
     - vs^2 = integral from 10 Hz to 100 MHz of iRf^2 abs(Hf)^2 + (eota^2 + evcm^2) abs(Hv)^2, plus kT/Cs with Cs = 2 pF. Hf = -(A + Zo Yin) / D carries a current across Zf and Hv = A (Yin + 1/Zf) / D a voltage at the OTA's other input
     -
   * - Output offset
     - OUT - VCM = (Vos - VCM / A0)(1 + Rf / Rsh), Vos referred to zero output
     - ``ota_open`` operating point
   * - Sequencer
     - ana_en 2 cycles after the first clock edge after EN, hold released 6 cycles later, reset released max(N, 20) cycles after ana_en, READY max(M, 34) cycles after release
     - the RTL
   * - Start-up
     - VCM (1 - exp(-(t - tana - td) / tauvcm)), OTA running once hold is released and vbn1 is within 1%, OTA offset Vos + dVos exp(-(t - tana - 12 us) / tauos)
     - ``vcm``, ``bias``, ``ota_wake``
   * - Wake
     - IN, the OTA's integrator (held between the rails), one state for each OTA pole, the current in Rf, OUT and the drop across Zo below its step, integrated through the sequence. In reset the high range's feedback is Rf,hi in parallel with Rf,lo and both capacitors
     -
   * - Wake time
     - OUT within 1% of its final value, from EN, as the wake benches measure the transistors
     -

The table below sets the model beside the transistors at each corner. Both columns come from the ``model`` bench of ``signoff run signoff/tia.toml``, which runs the whole-circuit wake, ``.ac`` and ``.noise`` of the front end itself.

.. include:: model.rst

The model's 1% wake time agrees with the transistors within 1.4% in the high range and 8.8% in the low range at every corner. With the OTA as first signed off the high range read 15.3% early at slow_cold, where the transistors overshot by 2.98 mV after release against a 1% band of 2.95 mV and so counted the re-entry into the band, while the model's 2.6 mV overshoot stayed inside it. With the first stage centred for mismatch the two agree there too; the three attempts at the model are recorded in the failure log (Model wake time at slow_cold). The bandwidth agrees within 3.3% in the high range and 6.5% in the low range (row ``model_bandwidth_lo``, at most 10%), since the model carries the OTA's output impedance, through which the photocurrent reaches OUT above the loop's crossover (failure log, Model bandwidth in the low range). The DC transimpedance agrees within 2.2% in both ranges. These figures are from the model bench of the last ``signoff run signoff/tia.toml`` (the table above). The model's input noise from 10 Hz to 25 kHz reads 0.3 to 1.1% below the transistors' (0.0815 against 0.0825 nA rms at tt), from the model bench of the last ``signoff run signoff/tia.toml`` at each of the five corners.

The model's noise of one sample in the high range reads 4.6 to 7.6% above the transistors' wide-band ``.noise`` on the sampling capacitor at the five corners (388.1 against 366.1 uV at tt), from the model bench of the last ``signoff run signoff/tia.toml``. The step in the OTA's noise above 100 kHz carries that agreement. Without it the model read 4 to 7% low, as the failure log records (Model noise above the signal band).

Corner crossings
----------------

Every block bench was run at the five corners and at eight crossings of process, temperature, supply and passives (``make crossings``), and no block missed a criterion. The table is in the crossing record (Corner crossings of the blocks).

Figures by corner
-----------------

.. include:: results.rst
