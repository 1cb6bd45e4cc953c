* four-channel front end on the bench: static logic levels through 1 kOhm, four photodiodes, reference, sampling loads
Vdda vdda 0 {vdd}
.include $ROOT/benches/levels4.spice

xdut vdda 0 vddl in0 in1 in2 in3 out0 out1 out2 out3 iref ana_en0 ana_en1 ana_en2 ana_en3 fb_rst rng_hi hold
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ dally_tia4
.include $ROOT/benches/channels4.spice
