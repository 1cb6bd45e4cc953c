* dally-tia four-channel front end, hand-written level above the xschem leaves

* Core with the VDDA branch of each block kind (the DACs on their own) and each channel's OTA
* output brought out, so the power benches can read each branch and the loop benches can break a
* loop. Channel k uses IN<k>, OUT<k>, ana_en<k> and its code bits code<k>_0 (LSB) to code<k>_5.
.subckt dally_tia4_core VDDA_OTA VDDA_BIAS VDDA_FB VDDA_VCM VDDA_CTRL VDDA_ALC VSSA VDDL
+ IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 IREF ana_en0 ana_en1 ana_en2 ana_en3 fb_rst rng_hi hold
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ ota_out0 ota_out1 ota_out2 ota_out3 fb_drive0 fb_drive1 fb_drive2 fb_drive3

* shared blocks, on while any channel is enabled
* The shared control block drives only pd and en_l, so its other inputs are tied low.
xany VDDL VSSA ana_en0 ana_en1 ana_en2 ana_en3 ana_en_any tia_any
xctrl_shared VDDA_CTRL VSSA VDDL ana_en_any VSSA VSSA VSSA pd en_l shared_pd_l shared_rst_l
+ shared_hold_l shared_hi shared_hi_b shared_lo shared_lo_b shared_force_lo shared_force_lo_b shared_hold_a
+ tia_ctrl
xbias VDDA_BIAS VSSA VDDL IREF vbn1 vbp2 pd en_l tia_bias
xvcm VDDA_VCM VSSA vcm pd en_l tia_vcm

* VCM carries the 4 pF of MIM in tia_vcm and the input bodies of four OTAs, and must stay at
* 8 pF or less to settle inside the reset window. A 1 MHz .ac probe of this netlist with the
* extracted OTA reads 7.3 pF at tt and 7.9 pF at slow_cold, of which the OTAs add 0.74 pF each.

* Each channel gets its own fb_rst and hold, forced high while the channel is disabled, so that
* it sits in reset with its output clamped as in power-down while the others run.
* Its OTA also takes vbn1 through a switch that opens and clamps while the channel is disabled.

* channel 0
xdisable0 VDDL VSSA fb_rst pd_l0 fb_rst0 hold hold0 vbn1 en_l0 vbn1_0 tia_disable
xctrl0 VDDA_CTRL VSSA VDDL ana_en0 fb_rst0 rng_hi hold0 pd0 en_l0 pd_l0 rst_l0 hold_l0 hi0 hi_b0
+ lo0 lo_b0 force_lo0 force_lo_b0 hold_a0 tia_ctrl
xota0 VDDA_OTA VSSA vcm IN0 ota_out0 vbn1_0 pd0 en_l0 pd_l0 rst_l0 hold_a0 tia_ota
xfb0 VDDA_FB VSSA IN0 OUT0 fb_drive0 hi0 hi_b0 lo0 lo_b0 force_lo0 force_lo_b0 hold_a0
+ tia_fb
xalc0 VDDA_ALC VSSA VDDL IN0 vbn1 en_l0 pd_l0 rst_l0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5
+ tia_alc

* channel 1
xdisable1 VDDL VSSA fb_rst pd_l1 fb_rst1 hold hold1 vbn1 en_l1 vbn1_1 tia_disable
xctrl1 VDDA_CTRL VSSA VDDL ana_en1 fb_rst1 rng_hi hold1 pd1 en_l1 pd_l1 rst_l1 hold_l1 hi1 hi_b1
+ lo1 lo_b1 force_lo1 force_lo_b1 hold_a1 tia_ctrl
xota1 VDDA_OTA VSSA vcm IN1 ota_out1 vbn1_1 pd1 en_l1 pd_l1 rst_l1 hold_a1 tia_ota
xfb1 VDDA_FB VSSA IN1 OUT1 fb_drive1 hi1 hi_b1 lo1 lo_b1 force_lo1 force_lo_b1 hold_a1
+ tia_fb
xalc1 VDDA_ALC VSSA VDDL IN1 vbn1 en_l1 pd_l1 rst_l1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ tia_alc

* channel 2
xdisable2 VDDL VSSA fb_rst pd_l2 fb_rst2 hold hold2 vbn1 en_l2 vbn1_2 tia_disable
xctrl2 VDDA_CTRL VSSA VDDL ana_en2 fb_rst2 rng_hi hold2 pd2 en_l2 pd_l2 rst_l2 hold_l2 hi2 hi_b2
+ lo2 lo_b2 force_lo2 force_lo_b2 hold_a2 tia_ctrl
xota2 VDDA_OTA VSSA vcm IN2 ota_out2 vbn1_2 pd2 en_l2 pd_l2 rst_l2 hold_a2 tia_ota
xfb2 VDDA_FB VSSA IN2 OUT2 fb_drive2 hi2 hi_b2 lo2 lo_b2 force_lo2 force_lo_b2 hold_a2
+ tia_fb
xalc2 VDDA_ALC VSSA VDDL IN2 vbn1 en_l2 pd_l2 rst_l2 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5
+ tia_alc

* channel 3
xdisable3 VDDL VSSA fb_rst pd_l3 fb_rst3 hold hold3 vbn1 en_l3 vbn1_3 tia_disable
xctrl3 VDDA_CTRL VSSA VDDL ana_en3 fb_rst3 rng_hi hold3 pd3 en_l3 pd_l3 rst_l3 hold_l3 hi3 hi_b3
+ lo3 lo_b3 force_lo3 force_lo_b3 hold_a3 tia_ctrl
xota3 VDDA_OTA VSSA vcm IN3 ota_out3 vbn1_3 pd3 en_l3 pd_l3 rst_l3 hold_a3 tia_ota
xfb3 VDDA_FB VSSA IN3 OUT3 fb_drive3 hi3 hi_b3 lo3 lo_b3 force_lo3 force_lo_b3 hold_a3
+ tia_fb
xalc3 VDDA_ALC VSSA VDDL IN3 vbn1 en_l3 pd_l3 rst_l3 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ tia_alc

* wires between blocks, estimated
* vcm and vbn1 run past all four channels, about 500 um of metal 2 each, and vbn1 also reaches
* the four DACs.
Cw_vcm vcm VSSA 40f
Cw_vbn1 vbn1 VSSA 50f
Cw_vbp2 vbp2 VSSA 3f
Cw_any ana_en_any VSSA 5f
Cw_fb_rst fb_rst VSSA 20f
Cw_rng_hi rng_hi VSSA 20f
Cw_hold hold VSSA 20f
Cw_in0 IN0 VSSA 8f
Cw_in1 IN1 VSSA 8f
Cw_in2 IN2 VSSA 8f
Cw_in3 IN3 VSSA 8f
Cw_out0 ota_out0 VSSA 3f
Cw_out1 ota_out1 VSSA 3f
Cw_out2 ota_out2 VSSA 3f
Cw_out3 ota_out3 VSSA 3f
.ends dally_tia4_core

.subckt dally_tia4 VDDA VSSA VDDL IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 IREF
+ ana_en0 ana_en1 ana_en2 ana_en3 fb_rst rng_hi hold
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
xcore VDDA VDDA VDDA VDDA VDDA VDDA VSSA VDDL IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 OUT3 IREF
+ ana_en0 ana_en1 ana_en2 ana_en3 fb_rst rng_hi hold
+ code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5
+ ota_out0 ota_out1 ota_out2 ota_out3 ota_out0 ota_out1 ota_out2 ota_out3 dally_tia4_core
.ends dally_tia4
