* whole front end with a supply source on each block's VDDA branch, static logic levels through 1 kOhm
Vota vdda_ota 0 {vdd}
Vbias vdda_bias 0 {vdd}
Vfb vdda_fb 0 {vdd}
Vvcm vdda_vcm 0 {vdd}
Vctrl vdda_ctrl 0 {vdd}
Vddl vddl 0 {vdd_logic}
Ven en_drive 0 {en_level}
Ren en_drive ana_en 1k
Vrst rst_drive 0 {rst_level}
Rrst rst_drive fb_rst 1k
Vrng rng_drive 0 {rng_level}
Rrng rng_drive rng_hi 1k
* hold as the sequencer leaves it: high while disabled, low once enabled
Vhold hold_drive 0 {vdd_logic - en_level}
Rhold hold_drive hold 1k

xdut vdda_ota vdda_bias vdda_fb vdda_vcm vdda_ctrl 0 vddl in out iref ana_en fb_rst rng_hi hold ota_out ota_out
+ dally_tia_core
xpd in 0 bench_photodiode
xref iref 0 bench_iref
xload out 0 vddl bench_sample
