Design failures
===============

Each entry is a failure that a simulation showed while the front end was built, with its cause and the change that fixed it. Figures are from the schematic.

Reset switch PMOS leaked into IN
--------------------------------
The first reset TG of ``tia_fb`` had an lvt PMOS whose gate could only rise to VDDA. At fast_hot it leaked 17 nA into IN with the switch off (``benches/blocks/fb_switch.sp``). The PMOS was removed. The switch is now one NMOS with a half-size NMOS dummy on IN driven by ``rst_b`` to take the channel charge at release, and its off leakage is 0.5 pA.

Reset switch resistance at slow_cold
------------------------------------
With its gate at VDDA (0.55 V at slow_cold) and its channel at VCM, the reset NMOS has about 0.35 V of gate drive less the body effect. At W = 40 um it measures 58 kOhm at tt and 659 kOhm at slow_cold (``fb_switch``), against a first target of 50 kOhm. Reaching the target from the 0.6 V rail would take about 2 mm of width, and tying the body to the gate forward-biases it into IN in power-down. The switch was kept, because in reset it only has to sit in parallel with Rf and Cf: OUT settles to VCM + Iph (Rrst || Rf) and the wake benches judge the result.

VDDL inverter PMOS leakage
--------------------------
A pfet_01v8 at L = 0.15 um leaks 30 nA/um at 1.95 V and 70 C, which alone would take most of the power-down budget through the VDDL inverters of ``tia_ctrl``. The PMOS of those inverters are L = 0.35 um, which leaks 27 fA/um.

Level check read negative values as subtractions
------------------------------------------------
The first ``ctrl_levels`` bench composed its level error from signed residues, and ngspice read a value such as -3e-9 inside the expression as a subtraction. It reported a false 100% error at ss 70 C and ff 0 C. The bench now composes absolute errors, and a copy with one ideal level deliberately wrong reports 100%.

Loop-gain formula of the OTA block bench
----------------------------------------
The first OTA bench (``benches/blocks/ota_loop.sp``) combined its two injections with a formula and probe orientation that give 213 deg of margin on a one-transconductor loop whose true margin is 59.6 deg. Its figures (84 to 93 deg) were not real. The whole front end, measured with Tian's method as ``tia.measure.tian_loop_gain`` does it (tested on an analytic loop and on an ngspice probe), had 47.7 deg in the low range and 35 deg in reset at tt. The block bench now uses the same probe and post script.

Output stage gate area defeated pole splitting
----------------------------------------------
The class-AB output PMOS was W = 300, L = 2, about 5 pF of gate on the first-stage node, against a 0.5 pF Miller capacitor. The second pole then sat near 200 kHz. The output devices went to L = 0.5, the Miller capacitor to 1.15 pF and Cf_lo to 20 pF, which moves the low-range feedback zero (80 kHz) below the crossing. The low-range margin went from 47.7 deg at tt to 70.5 deg at tt and 61.9 deg at slow_cold.

Output stage current after the shorter devices
----------------------------------------------
At L = 0.5 the same W/L drew 6.5 uA in the output stage at tt and the enabled power rose to 5.0 uW. The output PMOS and the mirror were scaled back (W = 32 and W = 10 at L = 0.5, NMOS mirror 8 and 24), for 2.6 uA idle in the output PMOS at tt, and the power is 3.29 uW.

Reset switch across the feedback network
----------------------------------------
The reset switch of the plan is driven from VDDA. With its channel at VCM it measured 659 kOhm at slow_cold (``benches/blocks/fb_switch.sp``). Driven from VDDL it is about 2 kOhm, but then the reset loop is a unity-gain follower loaded by the 10 pF photodiode, with 26 deg of margin at slow_cold (with the OTA as it was then, before its Miller capacitor grew). The switch was removed: in reset the low-range force switch closes too (``force_lo`` in ``tia_ctrl``), and the reset loop has 63 deg at slow_cold.

Switched resistors across the pseudo-resistors
----------------------------------------------
The planned reset of the OTA's load-gate node, switched MOS resistors of a few megohms beside the pseudo-resistors, fell short both ways. At 0.9 MOhm IN was 11.6 mV off with 1 uA in the low range, and at 4.4 MOhm the node took 15 to 19 us and was still 3.4 to 6 mV off. A replica half-stage (one input unit on VCM and one load half) now drives the node while ``rst_l`` is high, and the reset offset equals the normal one.

OTA load and bias details
-------------------------
Several first-cut choices in ``tia_ota`` and ``tia_bias`` failed in simulation and were changed:

- Loads with their body on the load-gate node lost the operating point, because the source-to-well current charged a node held only by pseudo-resistors. The loads keep their bodies on the drains, half on each.
- With all load bodies on their own drains, 1 mV on the load-gate node moved the drains by 28 mV and the output current halved after release. The loads are split, each half with its body on the opposite drain.
- An lvt PMOS clamp on the load-gate node gated by a VDDA-level signal leaked tens of nA at fast_hot. It is gated by ``en_l`` at VDDL.
- Loads at L = 0.5 gave 35 to 47 dB of loop gain. They are L = 4.
- ``vbn1`` took 7 us to start at slow_cold from a 100 nA mirror. The mirror carries 300 nA and starts in 4.4 us.
- nfet_01v8 at W = 0.42, L = 20 fails the BSIM parameter check at ss, and an lvt W = 2 finger at L = 0.5 fails it too (negative Eta0). Those sizes are avoided.

Default gmin sets the load-gate node
------------------------------------
The pseudo-resistors hold the OTA's load-gate node through about 100 GOhm. At ngspice's default gmin of 1e-12 S the node came out 30 mV off. Every bench sets gmin to 1e-15 S.

ngspice run outside the kit's mode
----------------------------------
The first block runs used ngspice without the kit's ``ngbehavior=hsa``, in which multi-finger devices are not treated as the kit intends. The OTA drew 4.33 uA there and 4.58 uA in the same deck under signoff. ``tia/rundeck`` now writes the kit's ``.spiceinit`` into each run folder, and its figures match signoff's.

pw2dn diode gives a false operating point
-----------------------------------------
With its area in um2 and perimeter in um, the kit's level-3 pw2dn model made the operating point converge to IN = 0.67 V and OUT at VSSA, with 30 uA of KCL error at IN. In m2 and m it behaves at DC but carries almost no junction charge. The diodes took m2 and m, with the junction capacitance that the model gives in um2 (0.21 pF and 0.17 pF) beside each as a capacitor. Since the OTA is drawn, the junctions come from its extraction instead, where Magic gives 64 fF from each input well to VDDA. That is about a quarter of the kit's zero-bias figure for the same well, and either is under 2.5% of the photodiode.

Deck and script faults
----------------------
- In the ratio bench, vectors made with ``let`` after one ``op`` were lost at the next, so the ratio was never computed. The bench uses two ``dc`` sweeps and reads the first by its plot name.
- ``tia/rundeck`` replaced ``$ROOT`` only in the deck itself, so the d_cosim path in an included file failed to load. It now inlines the project's own includes.
- vlnggen names the library after the first argument ending in ``.v`` and exits 0 when Verilator fails. The wrapper goes in through a ``.v`` link, and the build is judged by the library and the log.
- ``<`` and ``>`` in an ngspice ``let`` are read as redirection. The decks use ``lt`` and ``gt``.
- A wrdata file of four columns can be two vectors with a scale each or three under one scale. The reader takes the layout as an argument and checks that the scale columns agree.
- The switch bench read off leakage with the wrong sign at fast_hot, because a MOS's ``[id]`` takes the sign of its internal drain, which swaps when the drain is the low side. The bench adds the magnitudes of the two devices.

Load-gate node held by leakage out of reset
-------------------------------------------
With the replica switched off out of reset, nothing but the pseudo-resistors (about 0.45 fA at Vgs = 0 at sf_cold) and the off-leakage of MQW held the load-gate node cm. At sf, 0 C, 0.55 V the enabled operating point had d1 and d2 at 20 mV and the whole front end at 0.51 MOhm and 19.8 kHz. Two fixes were simulated and dropped. A third pseudo-resistor leg to a reference did not converge reliably at sf_cold, and NMOS pseudo-resistors biased into weak inversion gave a DC point but a range ratio of 10.64 at sf_cold. The fix that stands keeps the replica half-stage biased and its switch MQW closed whenever the OTA is enabled (both gated from ``en_l``), so cm sits on the replica's diode at a few megohms and never rests on leakage. The ``op`` bench holds the drains and cm at every corner, and one enable held for 100 s at sf_cold (``make hold CORNER=sf TEMP=0 VDD=0.55 VDD_LOGIC=1.6``) moved IN - VCM by under 0.01 mV and OUT by under 0.01 mV.

Range ratio at the skew corners
-------------------------------
The first-stage drains sit at VDDA less the source-gate voltage of the lvt PMOS loads, which at sf_cold puts them at about 0.10 V and at fs_hot at about 0.41 V. The output PMOS gate sits on d1, so the drain level cannot be moved by a separate CMFB without losing the output bias. Over about 25 simulated sizings (load L from 4 to 8, output PMOS L from 0.5 to 1.5 and W/L from 60 to 120, output-stage ratio 3 to 6, Miller capacitor 1.15 to 1.5 pF) the worst nominal ratio never went below about 10.17. The one kept (loads 45/6, output PMOS 144/1.5 with a 1:6 mirror, 1.5 pF) gives 10.06 at tt and 10.17 to 10.29 over the 30 samples at fs_hot. The aim of 10.0 within 1% is not met. The low-range error is the first stage's gain times the output stage's gain into 100 kOhm, and the latter is small at the output stage's idle current.

Low-range output folded back above full scale
---------------------------------------------
At sf_cold the first build read 9% low at 2.38 uA and fell to 0.218 V at 3 uA, because the 20/0.35 header and the 32/0.5 output PMOS left saturation. The header went to 96/0.35 and the output PMOS to 144/1.5, and the transfer is now within 0.2% of linear to full scale at every corner. Twice the low-range full scale asks about 0.68 V of OUT, above VDDA, so the output stage must saturate there and OUT then falls by the photocurrent times the resistance of the header, the output PMOS and the force switch. That fall is 16.3 mV at sf_cold and 2.2 mV at tt. With the headers twice as wide again it was still 9.5 mV at sf_cold. Any finite resistance gives some fall, so the strict monotonic row stays unmet, and a second row holds every reading from full scale to twice full scale at or above the full-scale reading.

OUT driven below VSSA at wake
-----------------------------
The output clamp MC3 was released with ``pd``, before the output stage was biased. At slow_cold in the low range with 1 uA the photocurrent, which can only flow through Rf, pulled OUT to -322 mV. The sequencer now holds a separate ``hold`` line for 6 cycles after ``ana_en``. The output stage is biased 4 to 5 us after ``ana_en`` at tt and slow_cold, and a release after 4 cycles still let OUT reach -111 mV at slow_cold with 2.38 uA. A longer hold costs reset capture instead, because d2 runs to its rail while OUT is clamped and the loop needs about 12 us to recover. With N = 20 at slow_cold and 2.38 uA, 6 cycles captured IN within 0.01 mV of VCM, 8 cycles 5.8 mV off and 10 cycles 31.6 mV off.

With MC3's gate driven from VDDA, the clamp let OUT sit 60 mV below VSSA in power-down at slow_cold with 1 uA. ``tia_ctrl`` now buffers ``hold`` onto VDDL as ``hold_l``.

Reset capture at the low range's full scale
-------------------------------------------
With 2.38 uA in the low range the reset loop carries the whole photocurrent when it is released from the clamp. With N = 16 at slow_cold it captured IN 35 to 37 mV from VCM, with or without the hold, and with N = 20 it captured -2.1 to -6.0 mV at fast_hot, sf_cold and fs_hot. The wake rows run at half scale (1 uA), where N = 20 captures within 1.5 mV at every corner. This is not fixed. The sequencer now floors N at 20 (see the next entries), and the datasheet gives the capture at full scale as measured. At 70 C it reaches 28.5 mV at slow_cold with N = 20 and 2.8 mV with N = 24. The low range's loop stays closed through release, so its wake and OUT at READY are not affected.

N floor below the recommended window
------------------------------------
The RTL raised N to at least 16 while the datasheet asked for 20 and called N = 0 a safe strap. N = 0 then reset for 16 cycles, which at the low range's full scale captured IN 35 to 37 mV from VCM at slow_cold, and 2.03 mV in the high range at slow_cold with 100 nA. The floor is now 20, the bottom of the window, and the RTL bench checks N = 19, 20 and 21.

Sequencer window at full scale and 70 C
---------------------------------------
The window of N from 20 to 28 and the M floor of 25 were set from wakes at half scale and the corners' own temperatures. At full scale the high range settles more slowly after release, and most slowly at 70 C. At slow_cold and 70 C with 238 nA, OUT enters the 1% band 15 us after release, overshoots by 2.1% and comes back into the band only at 29 us, with a time constant of about 7 us. N = 28 then woke in 60.0 us, and M = 25 raised READY with OUT 1.71% from its final value (0.82% at sf_cold and 0.68% at fs_hot, both at 70 C). The window is now N from 20 to 24 and M from 34 to 38, with about 4 us of margin on each, and the M floor is 34. The rows ``wake_full_*`` and ``ready_full_*`` hold both ends of the window at full scale in each range at 70 C.

Shortening the settling after release was weighed instead. The overshoot and its tail come from the loop itself, so it would take a change of the OTA or the feedback network, and a smaller Cf_hi would raise the bandwidth and the noise bandwidth and lower the phase margin. The window was moved, which leaves every other row as it was.

Reset capture under mismatch
----------------------------
Under mismatch, V(IN) - V(VCM) in the last reset cycle is the OTA's input offset, because the reset loop holds IN at VCM plus that offset. The offset bench gives sigma(Vos) of 3.15 mV at tt. The input pair carries about two thirds of the variance and the loads about one third. Four times the gate area of the pair, and then of the pair and the loads together, still left 5 of 10 samples at slow_cold outside 2 mV, and the larger first stage settled too slowly in reset. Meeting 2 mV over 10 samples would take about sixteen times the gate area, so the row stays unmet. The records are in ``doc/attempts/``. The four-unit replica that keeps the first-stage drains off their floors under mismatch widened the capture at slow_cold from -0.68 to 3.35 mV to -4.07 to 7.67 mV over the same 10 samples, and the offset row at tt from 8.6 to 10.8 mV (3 sigma). The drains' margin was kept, because a drain on its floor takes the first stage's gain with it, while the offset is a constant error of every reading.

Operating-point bench started enabled
-------------------------------------
The first ``op`` bench gave its enable sources a dc value for the plain ``.op`` and a pwl that starts in power-down for the transient. ngspice starts a transient from the dc value when one is given, so the transient never woke from power-down and its figures only repeated the ``.op``. The bench now sets the dc values to the power-down levels between the two analyses.

OTA layout
----------
- A 0.3 um via1 on the 0.23 um finger straps left 0.075 um of metal1 enclosure (KLayout and Magic). Each via1 now gets a 0.35 by 0.4 um metal1 pad and a 0.4 um metal2 pad.
- On the smallest devices (MQS, MQW and the pseudo-resistors) the straps overhung towards the gate contact row, and the pseudo-resistors' separate source and gate ties were 0.12 um apart. The straps now start at the device centre, and one plate ties source, gate and guard ring.
- At the 0.44 um finger pitch of L = 0.15 the via pad came 0.125 um from the next strap. The metal1 pad was narrowed to 0.35 um.
- A via2 on the Miller capacitor's bottom plate under the MIM broke the MIM rules, and the top-plate island sat 0.9 um from the MIM against 1.2 um (KLayout) and 1.34 um (Magic). The via2 moved to the plate strip beside the capacitor and the island 2.0 um away.
- A ``print`` of a vector that the OTA bench did not save voided every run under signoff. It was removed.

Model wake time at slow_cold
----------------------------
The first model placed one second pole on the OTA from its excess phase at the unity-gain frequency, measured into an ideal Rf and Cf. Its high-range 1% wake time came out 15.7% early at tt, 16.6% at slow_cold and 18.2% at fast_hot. The transistors overshoot about 3 mV after release, as much as the 1% band, and that overshoot decides their wake time. The measured OTA response has a doublet near the loop's crossover that one pole cannot carry. The OTA is now fitted over 0.1 Hz to 3 MHz with a dominant pole, a doublet and two high poles, loaded by tia_fb itself and the sampling switch, which brought tt, fast_hot, sf_cold and fs_hot within 1%. The OTA offset that the first stage has not settled at release (``benches/model/ota_wake.sp``) and the 0.84 pF that tia_fb hangs on IN were added from block runs too, which left tt at 2.4%. At slow_cold the model still reads 15.3% early: the transistors' overshoot is 2.98 mV against a 2.95 mV band and the model's 2.6 mV, so the two count different crossings of the band. The three attempts are in ``doc/attempts/model_wake_hi_1.txt`` to ``_3.txt``. With the OTA's first stage centred for mismatch (First-stage drains under mismatch, below) the same model reads 44.72 us against the transistors' 44.70 us at slow_cold, and the row is met at every corner.

Model open-loop deck
--------------------
- At sf_cold the open-loop deck's operating point failed within ngspice's 100 iterations, and ngspice fell back to a transient op in which the servo of each loop (a femtohertz low pass) had not moved. The deck read an input offset of -123 mV in the low range, and an offset step built from it made the low-range wake miss by 68%. The deck now allows 1000 iterations, and the model runs fail whenever a deck with ``.op``, ``.ac`` or ``.noise`` falls back to a transient op.
- ngspice does not expand ``$ROOT`` inside an included file, so the d_cosim library of the wake decks failed to load. The model runs read the project's own includes into each deck.
- After a ``save``, ``.noise`` reported no data saved and did not run. The model decks run ``.noise`` first and never ``save`` before it.

PPG record read with the signal band's noise
--------------------------------------------
``make ppg`` added to each sample the model's input noise from 10 Hz to 25 kHz times the transimpedance, 79 uV rms at tt. The next stage samples OUT onto its 2 pF behind a switch, so a sample holds OUT's whole noise band and the switch's kT/C. A wide-band ``.noise`` run on the sampling capacitor (``sample_noise``, 10 Hz to 100 GHz, switch closed) gives 354 uV at tt, so the record's pulse signal-to-noise ratio of 16.7 dB read 13 dB high. ``make ppg`` now draws each sample with the model's noise of one sample (356 uV at tt), and the record gives 3.7 dB. The ``sample_noise_hi`` row holds the transistors' figure at every corner.

Model noise above the signal band
---------------------------------
The model's OTA noise was white with a 1/f corner, fitted on a block run that ended at 100 kHz. Over the whole band its noise of one sample read 4.2 to 6.9% below the transistors' wide-band ``.noise`` (329.5 uV against 354.0 uV at tt), most of it between 100 kHz and 2 MHz. The block run taken on to 100 MHz showed the OTA's input noise stepping up from 287 to about 355 nV/rtHz between 100 kHz and 800 kHz at tt. Above 2 MHz its input-referred figure is meaningless, because the gain from the test source falls into a notch near 6 MHz. The block run now ends at 1 MHz, and the model carries the step as a zero and a pole fitted from 25 kHz to 1 MHz (244 and 323 kHz at tt). Its noise of one sample is now 0.5 to 1.6% above the transistors at the five corners.

First-stage drains under mismatch
---------------------------------
The operating-point rows were first held without mismatch. With 30 samples at sf_cold the lower first-stage drain kept only 3.88 to 4.59 kT/q, 2 samples under the 4 kT/q floor, and at fs_hot the loads kept 4.28 to 4.74 kT/q (``signoff sim signoff/tia.toml op``, extracted OTA). Three things added up:

- d1 sat 9 to 10 mV above d2 at both skew corners. The output mirror MN3/MN4 (24/0.5 against 4/0.5) ran with its drains at about 0.2 V and 0.42 V, and MP4 worked close to triode, so the loop asked for that split to balance the output stage. The split took about 5 mV from each floor.
- The drains are sensed only through the loads' body effect, so a current error between the replica and the first stage reaches them multiplied by about 1/(n - 1), some 2 to 3 mV per millivolt of threshold. With one replica unit against the inp side, the replica and the d1 side of the pair and loads set a drain sigma of about 3 to 4 mV, and the 2 um2 MN4 added about 2.5 mV to d1 - d2.
- The drains sat about 11 mV above the pair floor at sf_cold and 21 mV under the load floor at fs_hot.

MN3 and MN4 first went to L = 1 (48/1 and 6.8/1), which removed the split, but the ng pole then fell inside the band where the model fits the OTA, and the fit failed at the cold corners. They are back at L = 0.5 with MN4 trimmed from 4 to 3.4 um (24/0.5 against 3.4/0.5), which removes the split as well. The replica grew from one unit to four, the upper row of the input array (two units on inp and two on inn, A B B A as the pair) into four loads, so it shares the pair's centroid and averages both sides. Its switch MQS went to W = 4 for the current. The loads and the replica loads went from 45/6 to 50/6, which puts both skew corners about 14 to 15 mV from their floors. Over 30 samples at each of the five corners the pair now keeps at least 4.27 kT/q (sf_cold) and the loads 4.29 kT/q (fs_hot). The enabled power at tt rose from 3.19 to 3.51 uW, most of it the replica. A narrower replica PMOS centres the drains as well, but it leaves cm 3 to 4 mV below the drains, and op_cm reached -9.5 mV over the samples on the schematic.

Reset capture after the split was removed
-----------------------------------------
The old split had worked as an input offset of about +0.7 to +1.1 mV. Without it the low range's reset capture, where the output stage sources 1 uA, fell to -2.31 mV at sf_cold and -2.25 mV at fs_hot, because it takes about 20 mV more d2 - d1 to source that current and the first stage has a gain of only about 9 to 13 at the skew corners. Restoring the split would have cost the drains their mismatch margin. The two d1 loads are instead 0.6% narrower than the d2 loads (49.7 against 50), an offset of about +0.9 mV that does not move the drains. The high range now captures 0.73 to 1.16 mV and the low range -1.40 to 0.23 mV over the five corners.

Replica diode node held by leakage in power-down
------------------------------------------------
With four replica loads, the replica's diode node xr, which nothing held in power-down, made the wake benches' starting operating point fail at slow_cold. ngspice fell back to a transient start with IN at -428 mV, and wake_in_floor_lo read -163 mV against its -150 mV floor. A clamp MC4, like MC1 on cm, now ties xr to VDDA in power-down, and the low range's lowest IN is -114 mV again. The high range's wake deck at slow_cold still starts through ngspice's fallback, as it did with the old OTA, and its figures match the old ones.

Model bandwidth in the low range
--------------------------------
The model took the OTA as an ideal voltage source with the gain that its open-loop run saw through tia_fb. Its low-range bandwidth read 17 to 35% below the whole front end's ``.ac`` (82.7 against 99.7 kHz at tt), and above 300 kHz the transistors' response fell as one pole while the model's fell as two (10.4 against 0.9 kOhm at 1 MHz). Above the loop's crossover the photocurrent flows through Cf into the OTA's output, which has about 25 kOhm from 10 kHz to 1 MHz once the Miller capacitor closes around the output stage. The 20 pF of the low range passes much more of it than the 4 pF of the high range. The open-loop run now also drives a test current into OUT, with an ammeter on the branch into tia_fb, and the model carries the OTA as its open-circuit gain behind the fitted output impedance. The closed loop comes from nodal analysis of IN and OUT, and each noise source reaches OUT through its own response, because the OTA's own noise no longer reaches OUT above the crossover while the photocurrent does. The low-range bandwidth now agrees within 0.02 to 6.5% over the five corners (``signoff sim signoff/tia.toml model``). With the open-circuit gain in a wake that still ran the OTA as a plain source, the low range's wake time moved to 9.3 and 11.9% from the transistors at fast_hot and sf_cold, so the wake now carries OUT and the drop across Zo as states as well. With the two ammeters in the open-loop deck the operating point failed again at sf_cold within 1000 iterations, and the deck now allows 5000.

Four-channel sequencer: a latch on the wrapped sequencer's edge
---------------------------------------------------------------
``tia4_seq`` first read ``tia_wake_seq``'s synchronized EN and RANGE by hierarchical reference, so that it could latch the codes on the same edge. Icarus, Verilator and plain Yosys accepted it, but the stock flow reads the RTL with ``--keep-hierarchy`` and stopped on a hierarchical reference across a preserved module. ``tia4_seq`` now passes every output through one register stage and latches on that stage's entry into reset, which costs one clock cycle from EN and RANGE.

Input bits above 31 lost through d_cosim
----------------------------------------
vlnggen's shim sets an input bit with a shift on a 32-bit int, so bits 32 to 43 of the 44-bit input vector never reached Verilator, and the codes of channels 2 and 3 read 0 in ngspice. The wrapper now has two input ports of at most 32 bits, the build script stops on a wider port or on an input order that differs from the decks', and a test reads every bit back through ngspice.

A glitch monitor that could not see glitches
--------------------------------------------
A zero-delay monitor on ``ana_en`` missed a deliberately hazardous AND gating, because Icarus never showed the transient. Each ``ana_en[k]`` is now a flip-flop output, glitch-free by construction rather than by a test.

Both d_cosim libraries built into one folder
--------------------------------------------
``rtl/build_cosim.sh`` emptied the whole of ``build/cosim``, so building the second library deleted the first. Each design now builds in its own folder.

Awake operating point of the four-channel benches
-------------------------------------------------
The DAC sets its gate line only in reset, through its reference loop, and holds it behind a filter afterwards. An operating point taken with ``fb_rst`` low therefore left the gate line wherever the filter's leakage put it, and the outputs of the ``.ac``, loop and noise decks sat outside their swing. Those decks now refuse such an operating point, and the awake transients start in reset and release ``fb_rst``.

DAC error held from reset
-------------------------
The plan put the DAC's pulse-to-pulse error at about 0.4 nA rms, the kT/C of the gate line times the units' transconductance. A ``.noise`` run of the gate line in reset gives 240 uV rms above 50 Hz at slow_cold, most of it from the reference loop's own noise up to about 1 MHz, so the held error is 4.8 nA rms at code 30 there and 8.2 nA at tt (``benches/model/alc.sp``). It is common to the two reads of one wake and drops out of their difference, which the model's PPG record shows. A narrower loop at release would lower it.

High range of the four-channel version at the cold corners
----------------------------------------------------------
In the first sign-off run of the four-channel version the high range's OUT saturated near VDDA after release at slow_cold and sf_cold, with 1 uA of ambient and code 30, and ``wake4_hi`` read a transimpedance near zero there. The same bench met its rows at tt, fast_hot and fs_hot (0.861 to 1.008 MOhm). The cause has not been found yet. The row stands on the pending list.

Range-switch PMOS above the device rating in sleep
--------------------------------------------------
The kit's 1.8 V devices are rated for 1.95 V between any two terminals. ``tia_ctrl`` drove every range-switch gate from VDDL, so an off PMOS of a range switch had VDDL on its gate. In sleep with the low range selected, the clamps held the OTA output at VSSA and the photocurrent pulled IN to -Iph x Rf,lo, and the high range's force node FH followed IN through Rhi. At the low range's full scale (2.38 uA) the high range's PMOS saw 2.04 V at tt, 2.16 V at fast_hot and 2.20 V at fs_hot from gate to FH (``stress``, whole front end with the extracted OTA). The NMOS switches and the OTA's clamp, with their gates at VDDL and their drains a few millivolts below VSSA, read up to 1.956 V at fast_hot. No bench read device voltages, and the power-down bench runs dark. The range-switch drivers now run from two rails in ``tia_ctrl`` that sit at VDDA while ``hold`` (for the NMOS gates) or ``fb_rst`` (for the PMOS off level) is high and at VDDL afterwards, and the output clamps take ``hold`` at VDDA level. A VDDA-level clamp is weaker, so the low-range force switch went from 4 to 48 um, the high range's from 1 to 8 um, and a 96 um clamp in ``tia_fb`` joins the OTA's own. With 24 um devices and the high range's 1 um switch, a disabled channel of the four-channel version sat 46 mV below VSSA at slow_cold with 1.1 uA (``channels``). Every static state now stays at or below VDDL at every corner.

The wake benches of ``stress`` then showed two more cases. The middle node of the ``force_lo`` NAND floated about 0.12 V below VSSA through sleep in the low range, because the switching input sat at the bottom of the stack. The static input now sits at the bottom. When EN rose, ``tia_bias``'s clamp MK0 left its channel charge on ``vbp2`` as it turned off and lifted it 68 mV above VDDL at fast_hot. A half-size dummy driven one gate later takes that charge back, and the 2 ns average fell from 1.982 V to 1.956 V. A slower gate edge on MK0 was tried first and left its gate node floating 0.1 V below VSSA while ``vbp2`` fell.

Signal band ended at 22.4 kHz
-----------------------------
Every signal-band noise deck swept ``noise ... dec 20 10 25k``. A dec sweep from 10 Hz steps by a twentieth of a decade and stops at its last point below 25 kHz, 22.39 kHz, so ngspice's ``inoise_total`` and ``onoise_total`` left out 22.4 to 25 kHz. At fast_hot the high range read 0.0831 nA rms (OUT 73.2 uV), and the same spectrum taken to 25 kHz gives 0.0924 nA (81.5 uV). The model integrates its own density to 25 kHz, so against the 22.4 kHz figure its input noise read 11 to 13% high. The decks of the front end and the model bench's ``front_hi`` now sweep to 100 kHz and write their densities, and ``tia/post_noise.py`` integrates them from 10 Hz to 25 kHz as a power law between points, as ngspice does. The model bench calls the same integral. A spectrum that does not start at 10 Hz or does not reach 25 kHz gives no figure. With the extracted OTA the high range now reads 0.0797 to 0.0976 nA rms over the five corners (``signoff sim signoff/tia.toml noise_hi`` at each corner), and the model's input noise is within 1.1% of the transistors' (``signoff sim signoff/tia.toml model``). The VCM block bench, which ``make crossings`` runs without a post script, takes a lin sweep that ends on 25 kHz and stops when its sweep ends elsewhere. Its VCM noise at tt on the schematic went from 9.83 to 10.35 uV rms (``tia/rundeck benches/blocks/vcm_settle.sp tt 27``).

Switched-rail drivers leaked from VDDL
--------------------------------------
The first range-switch drivers on the rails ``vn`` and ``vp`` used low-threshold PMOS of L = 0.35 um, because a standard PMOS cannot pull up from a rail at VDDA. With the rail at VDDL, the three drivers whose outputs sit low hold their PMOS at VSG = 0 with 1.95 V across them, and ``ctrl_levels`` read 2.6 uA from VDDL while awake at fs_hot and 1.3 uA at fast_hot. At L = 1 um the leakage fell to 31 nA, but the edges at VDDA level took 360 ns at sf_cold. Each driver now has an NMOS pull-up beside the L = 1 um PMOS, driven by the complement of its input, which lifts the line while the rail sits at VDDA, and every edge is under 25 ns.

Disabled channel's output header below its rating
-------------------------------------------------
With one channel of the four-channel version disabled at the low range's full scale while the others ran, the shared ``vbn1`` kept the disabled channel's input pair on. Its first-stage drain d1 fell, the output PMOS conducted, and the header's drain followed the clamped output to 11 mV below VSSA with VDDL on the header's gate, 1.961 V at fs_hot (``stress4``). ``tia_disable`` now gives the channel's OTA its own ``vbn1`` line through a switch that opens and clamps the line while the channel is disabled.

Wake's operating point with the vbp2 dummy
------------------------------------------
With the charge-cancelling dummy on ``vbp2``, the operating point that the wake benches start from failed gmin and source stepping at sf_cold and fell back to a transient one, which left IN at -148 mV at EN instead of -102 mV. The bench fixture now allows 5000 Newton iterations at the operating point, which converges without stepping, and so does the four-channel fixture, whose ``channels`` operating point fell back the same way at slow_cold once ``tia_disable`` had its ``vbn1`` switch and then read a saturated output.

Range-switch gates at VDDL before OUT had risen
-----------------------------------------------
With ``vn`` switched to VDDL by a header of 1/0.35 the moment ``hold`` fell, the range-switch gates reached VDDL within a few nanoseconds, while the OTA took longer to lift OUT and FL from their sleep level. At fs, 0 C, 0.55 V and the low range's full scale FL was still 32 mV below VSSA with ``force_lo`` at VDDL, 1.984 V on a 2 ns average (``stress_wake_lo`` at the crossing fs_cold). A 0.42/8 header into 1 pF now ramps ``vn`` over about 3 us, and a 1/0.35 header on ``rst_l`` takes over at the end of the reset. The same case reads 1.965 V, the logic edges of ``tia_ctrl``.
