* four photodiodes with their ambient and LED photocurrents, the reference and four sampling loads
* Each photocurrent sinks from IN. The LED steps by step0 (channel 0) or step (the others) at
* t_step with a 10 ns edge. Channel 0's LED also carries the .ac and .noise input.
xpd0 in0 0 bench_photodiode
xpd1 in1 0 bench_photodiode
xpd2 in2 0 bench_photodiode
xpd3 in3 0 bench_photodiode
Iamb0 in0 0 {ambient}
Iamb1 in1 0 {ambient}
Iamb2 in2 0 {ambient}
Iamb3 in3 0 {ambient}
Iled0 in0 0 dc {led} ac 1 pwl(0 {led} {t_step} {led} {t_step + 10n} {led + step0})
Iled1 in1 0 pwl(0 {led} {t_step} {led} {t_step + 10n} {led + step})
Iled2 in2 0 pwl(0 {led} {t_step} {led} {t_step + 10n} {led + step})
Iled3 in3 0 pwl(0 {led} {t_step} {led} {t_step + 10n} {led + step})

xref iref 0 bench_iref
xload0 out0 0 vddl bench_sample
xload1 out1 0 vddl bench_sample
xload2 out2 0 vddl bench_sample
xload3 out3 0 vddl bench_sample

* Four channels need a larger gmin than the fixture's, and more Newton iterations, at the
* operating point. Without them gmin and source stepping fail at the cold corners and ngspice
* falls back to a transient operating point that has not settled (OUT near VDDA). 1e-14 S is
* still a thousand times below the conductance of the OTA's pseudo-resistors.
.option gmin=1e-14 itl1=5000
