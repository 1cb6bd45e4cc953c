* four-channel front end waking from power-down, tia4_seq in d_cosim (built from its RTL)
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* clock 1 MHz, reset, EN asynchronous to the clock, RANGE; 1 kOhm sources with 10 ns edges
Vclk clk_s 0 pulse(0 {vdd_logic} 0.2u 10n 10n 490n 1u)
Vrst rst_s 0 pwl(0 0 1.5u 0 1.51u {vdd_logic})
Ven en_s 0 pwl(0 0 2.365u 0 2.375u {vdd_logic})
Vrange range_s 0 {range_level}
Rclk clk_s clk 1k
Rrst rst_s rst_n 1k
Ren en_s en 1k
Rrange range_s range_hi 1k
Cclk clk 0 10f
Crst rst_n 0 10f
Cen en 0 10f
Crange range_hi 0 10f

* N, M, the channel enables and every channel's code (one code for all four) strapped bit by bit,
* each bit at the logic rail or ground through 1 kOhm
Vn5 n5_s 0 {vdd_logic*(floor(n_strap/32) - 2*floor(n_strap/64))}
Vn4 n4_s 0 {vdd_logic*(floor(n_strap/16) - 2*floor(n_strap/32))}
Vn3 n3_s 0 {vdd_logic*(floor(n_strap/8) - 2*floor(n_strap/16))}
Vn2 n2_s 0 {vdd_logic*(floor(n_strap/4) - 2*floor(n_strap/8))}
Vn1 n1_s 0 {vdd_logic*(floor(n_strap/2) - 2*floor(n_strap/4))}
Vn0 n0_s 0 {vdd_logic*(n_strap - 2*floor(n_strap/2))}
Rn5 n5_s n5 1k
Rn4 n4_s n4 1k
Rn3 n3_s n3 1k
Rn2 n2_s n2 1k
Rn1 n1_s n1 1k
Rn0 n0_s n0 1k
Vm5 m5_s 0 {vdd_logic*(floor(m_strap/32) - 2*floor(m_strap/64))}
Vm4 m4_s 0 {vdd_logic*(floor(m_strap/16) - 2*floor(m_strap/32))}
Vm3 m3_s 0 {vdd_logic*(floor(m_strap/8) - 2*floor(m_strap/16))}
Vm2 m2_s 0 {vdd_logic*(floor(m_strap/4) - 2*floor(m_strap/8))}
Vm1 m1_s 0 {vdd_logic*(floor(m_strap/2) - 2*floor(m_strap/4))}
Vm0 m0_s 0 {vdd_logic*(m_strap - 2*floor(m_strap/2))}
Rm5 m5_s m5 1k
Rm4 m4_s m4 1k
Rm3 m3_s m3 1k
Rm2 m2_s m2 1k
Rm1 m1_s m1 1k
Rm0 m0_s m0 1k
Vch3 ch3_s 0 {vdd_logic*(floor(ch_strap/8) - 2*floor(ch_strap/16))}
Vch2 ch2_s 0 {vdd_logic*(floor(ch_strap/4) - 2*floor(ch_strap/8))}
Vch1 ch1_s 0 {vdd_logic*(floor(ch_strap/2) - 2*floor(ch_strap/4))}
Vch0 ch0_s 0 {vdd_logic*(ch_strap - 2*floor(ch_strap/2))}
Rch3 ch3_s ch3 1k
Rch2 ch2_s ch2 1k
Rch1 ch1_s ch1 1k
Rch0 ch0_s ch0 1k
Valc5 alc5_s 0 {vdd_logic*(floor(code_strap/32) - 2*floor(code_strap/64))}
Valc4 alc4_s 0 {vdd_logic*(floor(code_strap/16) - 2*floor(code_strap/32))}
Valc3 alc3_s 0 {vdd_logic*(floor(code_strap/8) - 2*floor(code_strap/16))}
Valc2 alc2_s 0 {vdd_logic*(floor(code_strap/4) - 2*floor(code_strap/8))}
Valc1 alc1_s 0 {vdd_logic*(floor(code_strap/2) - 2*floor(code_strap/4))}
Valc0 alc0_s 0 {vdd_logic*(code_strap - 2*floor(code_strap/2))}
Ralc5 alc5_s alc5 1k
Ralc4 alc4_s alc4 1k
Ralc3 alc3_s alc3 1k
Ralc2 alc2_s alc2 1k
Ralc1 alc1_s alc1 1k
Ralc0 alc0_s alc0 1k

* sequencer; d_cosim takes each vector MSB first
.model seq d_cosim simulation="$ROOT/build/cosim/tia4_seq_cosim.so" delay=0.5n
aseq [ dalc5 dalc4 dalc3 dalc2 dalc1 dalc0 dalc5 dalc4 dalc3 dalc2 dalc1 dalc0
+      dalc5 dalc4 dalc3 dalc2 dalc1 dalc0 dalc5 dalc4 dalc3 dalc2 dalc1 dalc0
+      dch3 dch2 dch1 dch0 dm5 dm4 dm3 dm2 dm1 dm0 dn5 dn4 dn3 dn2 dn1 dn0 drange den drst dclk ]
+    [ dcode3_5 dcode3_4 dcode3_3 dcode3_2 dcode3_1 dcode3_0 dcode2_5 dcode2_4 dcode2_3 dcode2_2 dcode2_1 dcode2_0
+      dcode1_5 dcode1_4 dcode1_3 dcode1_2 dcode1_1 dcode1_0 dcode0_5 dcode0_4 dcode0_3 dcode0_2 dcode0_1 dcode0_0
+      dana3 dana2 dana1 dana0 dhold drng dfbrst dready ] seq
ain [ clk rst_n en range_hi n5 n4 n3 n2 n1 n0 m5 m4 m3 m2 m1 m0
+     ch3 ch2 ch1 ch0 alc5 alc4 alc3 alc2 alc1 alc0 ]
+   [ dclk drst den drange dn5 dn4 dn3 dn2 dn1 dn0 dm5 dm4 dm3 dm2 dm1 dm0
+     dch3 dch2 dch1 dch0 dalc5 dalc4 dalc3 dalc2 dalc1 dalc0 ] in_buffer
.model in_buffer adc_bridge in_low={0.35*vdd_logic} in_high={0.65*vdd_logic}
+ rise_delay=0.1n fall_delay=0.1n

* sequencer outputs at the logic rail, into the front end through 1 kOhm
aout [ dana0 dana1 dana2 dana3 dfbrst drng dready dhold ]
+    [ ana_en0_s ana_en1_s ana_en2_s ana_en3_s fb_rst_s rng_hi_s ready hold_s ] out_driver
acode [ dcode0_0 dcode0_1 dcode0_2 dcode0_3 dcode0_4 dcode0_5 dcode1_0 dcode1_1 dcode1_2 dcode1_3 dcode1_4 dcode1_5
+       dcode2_0 dcode2_1 dcode2_2 dcode2_3 dcode2_4 dcode2_5 dcode3_0 dcode3_1 dcode3_2 dcode3_3 dcode3_4 dcode3_5 ]
+     [ code0_0_s code0_1_s code0_2_s code0_3_s code0_4_s code0_5_s code1_0_s code1_1_s code1_2_s code1_3_s code1_4_s code1_5_s
+       code2_0_s code2_1_s code2_2_s code2_3_s code2_4_s code2_5_s code3_0_s code3_1_s code3_2_s code3_3_s code3_4_s code3_5_s ] out_driver
.model out_driver dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=5n t_fall=5n
Rana0 ana_en0_s ana_en0 1k
Rana1 ana_en1_s ana_en1 1k
Rana2 ana_en2_s ana_en2 1k
Rana3 ana_en3_s ana_en3 1k
Rfb fb_rst_s fb_rst 1k
Rrng rng_hi_s rng_hi 1k
Rhold hold_s hold 1k
Cready ready 0 20f
Rcode0_0 code0_0_s code0_0 1k
Rcode0_1 code0_1_s code0_1 1k
Rcode0_2 code0_2_s code0_2 1k
Rcode0_3 code0_3_s code0_3 1k
Rcode0_4 code0_4_s code0_4 1k
Rcode0_5 code0_5_s code0_5 1k
Rcode1_0 code1_0_s code1_0 1k
Rcode1_1 code1_1_s code1_1 1k
Rcode1_2 code1_2_s code1_2 1k
Rcode1_3 code1_3_s code1_3 1k
Rcode1_4 code1_4_s code1_4 1k
Rcode1_5 code1_5_s code1_5 1k
Rcode2_0 code2_0_s code2_0 1k
Rcode2_1 code2_1_s code2_1 1k
Rcode2_2 code2_2_s code2_2 1k
Rcode2_3 code2_3_s code2_3 1k
Rcode2_4 code2_4_s code2_4 1k
Rcode2_5 code2_5_s code2_5 1k
Rcode3_0 code3_0_s code3_0 1k
Rcode3_1 code3_1_s code3_1 1k
Rcode3_2 code3_2_s code3_2 1k
Rcode3_3 code3_3_s code3_3 1k
Rcode3_4 code3_4_s code3_4 1k
Rcode3_5 code3_5_s code3_5 1k

* The sequencer's outputs come up a few ns into the run, so the operating point is taken with
* fb_rst and hold high, as they sit in power-down.
.ic v(fb_rst)={vdd_logic} v(hold)={vdd_logic}

xdut vdda 0 vddl in0 in1 in2 in3 out0 out1 out2 out3 iref ana_en0 ana_en1 ana_en2 ana_en3 fb_rst rng_hi hold
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ dally_tia4
.include $ROOT/benches/channels4.spice

.csparam half_logic={vdd_logic/2}
