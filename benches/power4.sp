* power4: enabled analog-rail power per channel (total over four), low range at 1 uA each, code 0, no ambient
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/build/netlist/tia_any.spice
.include $ROOT/build/netlist/tia_disable.spice
.include $ROOT/build/netlist/tia_alc.spice
.include $ROOT/spice/dally_tia4.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/branches4.spice
.param en_level={vdd_logic} en3_level={vdd_logic} rst_level={vdd_logic} t_release=2u rng_level=0
.param code=0 ambient=0 led=1u step0=0 step=0 t_step=1u

.control
set num_threads=1
save i(vota) i(vbias) i(vfb) i(vvcm) i(vctrl) i(valc) i(vddl) vdda_ota
tran 0.1u 40u

* each average is preset to a value no run gives, and checked
let i_ota = 1
let i_bias = 1
let i_fb = 1
let i_vcm = 1
let i_ctrl = 1
let i_alc = 1
let i_vddl = 1
let vsupply = -1
meas tran i_ota avg i(vota) from=20u to=40u
meas tran i_bias avg i(vbias) from=20u to=40u
meas tran i_fb avg i(vfb) from=20u to=40u
meas tran i_vcm avg i(vvcm) from=20u to=40u
meas tran i_ctrl avg i(vctrl) from=20u to=40u
meas tran i_alc avg i(valc) from=20u to=40u
meas tran i_vddl avg i(vddl) from=20u to=40u
meas tran vsupply avg v(vdda_ota) from=20u to=40u
if i_ota eq 1 or i_bias eq 1 or i_fb eq 1 or i_vcm eq 1 or i_ctrl eq 1 or i_alc eq 1 or i_vddl eq 1 or vsupply le 0
  echo "power4: a supply current was not measured, so no figure is printed"
  quit 1
end

* supply currents are the negatives of the source currents
let i_total = -(i_ota + i_bias + i_fb + i_vcm + i_ctrl + i_alc)
let p_on_uw = vsupply*i_total*1e6/4
let p_total_uw = vsupply*i_total*1e6
let i_ota_ua = -i_ota*1e6
let i_bias_ua = -i_bias*1e6
let i_fb_ua = -i_fb*1e6
let i_vcm_ua = -i_vcm*1e6
let i_ctrl_ua = -i_ctrl*1e6
let i_alc_ua = -i_alc*1e6
let i_vddl_ua = -i_vddl*1e6
echo "p_on_uw = $&p_on_uw"
echo "p_total_uw = $&p_total_uw"
echo "i_ota_ua = $&i_ota_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_fb_ua = $&i_fb_ua"
echo "i_vcm_ua = $&i_vcm_ua"
echo "i_ctrl_ua = $&i_ctrl_ua"
echo "i_alc_ua = $&i_alc_ua"
echo "i_vddl_ua = $&i_vddl_ua"
.endc
.end
