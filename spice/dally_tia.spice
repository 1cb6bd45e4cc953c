* dally-tia front end, hand-written level above the xschem leaves

* Core with the VDDA branch of each block and the OTA output brought out, so the
* power-down bench can read each branch and the loop benches can break the loop.
.subckt dally_tia_core VDDA_OTA VDDA_BIAS VDDA_FB VDDA_VCM VDDA_CTRL VSSA VDDL
+ IN OUT IREF ana_en fb_rst rng_hi ota_out fb_drive

* level shift and drivers
xctrl VDDA_CTRL VSSA VDDL ana_en fb_rst rng_hi pd en_l pd_l rst_l hi hi_b lo lo_b force_lo force_lo_b
+ tia_ctrl

* bias, common mode, amplifier, feedback
xbias VDDA_BIAS VSSA VDDL IREF vbn1 vbp2 pd en_l tia_bias
xvcm VDDA_VCM VSSA vcm pd en_l tia_vcm
xota VDDA_OTA VSSA vcm IN ota_out vbn1 pd en_l pd_l rst_l pd tia_ota
xfb VDDA_FB VSSA IN OUT fb_drive hi hi_b lo lo_b force_lo force_lo_b tia_fb

* p-well to deep n-well junction under each bulk-driven input. The kit's level-3 pw2dn model
* finds a false operating point with its area in um2 (KCL at IN off by 30 uA), so it takes m2
* and m here, where it solves at DC but carries almost no charge. The junction capacitance that
* it gives in um2 (0.213 pF at 500 um2 and 160 um, 0.171 pF at 400 um2 and 130 um, scaled by the
* kit's corner factor) sits beside it. The inp well also holds the reset replica's input device.
xdw_inp vcm VDDA_OTA sky130_fd_pr__model__parasitic__diode_pw2dn area=500e-12 perim=160e-6
xdw_inn IN VDDA_OTA sky130_fd_pr__model__parasitic__diode_pw2dn area=400e-12 perim=130e-6
Cpw_inp vcm VDDA_OTA {0.213p*sw_func_pw_dnw_cj}
Cpw_inn IN VDDA_OTA {0.171p*sw_func_pw_dnw_cj}

* wires between blocks, estimated
Cw_in IN VSSA 5f
Cw_vcm vcm VSSA 5f
Cw_out ota_out VSSA 3f
Cw_vbn1 vbn1 VSSA 3f
Cw_vbp2 vbp2 VSSA 3f
.ends dally_tia_core

.subckt dally_tia VDDA VSSA VDDL IN OUT IREF ana_en fb_rst rng_hi
xcore VDDA VDDA VDDA VDDA VDDA VSSA VDDL IN OUT IREF ana_en fb_rst rng_hi ota_out ota_out
+ dally_tia_core
.ends dally_tia
