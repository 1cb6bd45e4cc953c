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
