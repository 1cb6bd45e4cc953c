* power: enabled analog-rail power, low range at 1 uA
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice

* one supply source for each block's VDDA branch
Vota vdda_ota 0 {vdd}
Vbias vdda_bias 0 {vdd}
Vfb vdda_fb 0 {vdd}
Vvcm vdda_vcm 0 {vdd}
Vctrl vdda_ctrl 0 {vdd}
Vddl vddl 0 {vdd_logic}
Ven en_drive 0 {vdd_logic}
Ren en_drive ana_en 1k
Vrst rst_drive 0 0
Rrst rst_drive fb_rst 1k
Vrng rng_drive 0 0
Rrng rng_drive rng_hi 1k

xdut vdda_ota vdda_bias vdda_fb vdda_vcm vdda_ctrl 0 vddl in out iref ana_en fb_rst rng_hi ota_out ota_out
+ dally_tia_core
xpd in 0 bench_photodiode
Iph in 0 dc 1u
xref iref 0 bench_iref
xload out 0 vddl bench_sample

.control
set num_threads=1
tran 0.1u 100u
meas tran i_ota avg i(vota) from=20u to=100u
meas tran i_bias avg i(vbias) from=20u to=100u
meas tran i_fb avg i(vfb) from=20u to=100u
meas tran i_vcm avg i(vvcm) from=20u to=100u
meas tran i_ctrl avg i(vctrl) from=20u to=100u
meas tran i_vddl avg i(vddl) from=20u to=100u
* supply currents are the negatives of the source currents
let i_total = -(i_ota + i_bias + i_fb + i_vcm + i_ctrl)
meas tran vsupply avg v(vdda_ota) from=20u to=100u
let p_on_uw = vsupply*i_total*1e6
let i_ota_ua = -i_ota*1e6
let i_bias_ua = -i_bias*1e6
let i_fb_ua = -i_fb*1e6
let i_vcm_ua = -i_vcm*1e6
let i_ctrl_ua = -i_ctrl*1e6
let i_vddl_ua = -i_vddl*1e6
echo "p_on_uw = $&p_on_uw"
echo "i_ota_ua = $&i_ota_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_fb_ua = $&i_fb_ua"
echo "i_vcm_ua = $&i_vcm_ua"
echo "i_ctrl_ua = $&i_ctrl_ua"
echo "i_vddl_ua = $&i_vddl_ua"
.endc
.end
