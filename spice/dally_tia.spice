* dally-tia front end, hand-written level above the xschem leaves

* Core with the VDDA branch of each block and the OTA output brought out, so the
* power-down bench can read each branch and the loop benches can break the loop.
.subckt dally_tia_core VDDA_OTA VDDA_BIAS VDDA_FB VDDA_VCM VDDA_CTRL VSSA VDDL
+ IN OUT IREF ana_en fb_rst rng_hi hold ota_out fb_drive

* level shift and drivers
xctrl VDDA_CTRL VSSA VDDL ana_en fb_rst rng_hi hold pd en_l pd_l rst_l hold_l hi hi_b lo lo_b
+ force_lo force_lo_b hold_a tia_ctrl

* bias, common mode, amplifier, feedback
xbias VDDA_BIAS VSSA VDDL IREF vbn1 vbp2 pd en_l tia_bias
xvcm VDDA_VCM VSSA vcm pd en_l tia_vcm
xota VDDA_OTA VSSA vcm IN ota_out vbn1 pd en_l pd_l rst_l hold_a tia_ota
xfb VDDA_FB VSSA IN OUT fb_drive hi hi_b lo lo_b force_lo force_lo_b hold_a tia_fb

* wires between blocks, estimated
Cw_in IN VSSA 5f
Cw_vcm vcm VSSA 5f
Cw_out ota_out VSSA 3f
Cw_vbn1 vbn1 VSSA 3f
Cw_vbp2 vbp2 VSSA 3f
.ends dally_tia_core

.subckt dally_tia VDDA VSSA VDDL IN OUT IREF ana_en fb_rst rng_hi hold
xcore VDDA VDDA VDDA VDDA VDDA VSSA VDDL IN OUT IREF ana_en fb_rst rng_hi hold ota_out ota_out
+ dally_tia_core
.ends dally_tia
