* power: enabled analog-rail power, low range at 1 uA
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/branches.spice
.param en_level={vdd_logic} rst_level=0 rng_level=0
Iph in 0 dc 1u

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
