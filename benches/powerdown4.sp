* powerdown4: analog-rail current per channel (total over four) in power-down, with each VDDA branch and the logic rail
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
.param en_level=0 en3_level=0 rst_level={vdd_logic} t_release=1 rng_level={vdd_logic}
.param code=0 ambient=0 led=0 step0=0 step=0 t_step=1u

.control
set num_threads=1
save i(vota) i(vbias) i(vfb) i(vvcm) i(vctrl) i(valc) i(vddl)
tran 1u 300u

let i_ota = 1
let i_bias = 1
let i_fb = 1
let i_vcm = 1
let i_ctrl = 1
let i_alc = 1
let i_vddl = 1
meas tran i_ota avg i(vota) from=200u to=300u
meas tran i_bias avg i(vbias) from=200u to=300u
meas tran i_fb avg i(vfb) from=200u to=300u
meas tran i_vcm avg i(vvcm) from=200u to=300u
meas tran i_ctrl avg i(vctrl) from=200u to=300u
meas tran i_alc avg i(valc) from=200u to=300u
meas tran i_vddl avg i(vddl) from=200u to=300u
if i_ota eq 1 or i_bias eq 1 or i_fb eq 1 or i_vcm eq 1 or i_ctrl eq 1 or i_alc eq 1 or i_vddl eq 1
  echo "powerdown4: a supply current was not measured, so no figure is printed"
  quit 1
end

* A negative branch current means the logic rail feeds the analog rail through that branch.
let i_total = -(i_ota + i_bias + i_fb + i_vcm + i_ctrl + i_alc)
let i_pd_na = i_total*1e9/4
let i_total_na = i_total*1e9
let i_ota_na = -i_ota*1e9
let i_bias_na = -i_bias*1e9
let i_fb_na = -i_fb*1e9
let i_vcm_na = -i_vcm*1e9
let i_ctrl_na = -i_ctrl*1e9
let i_alc_na = -i_alc*1e9
let i_vddl_na = -i_vddl*1e9
echo "i_pd_na = $&i_pd_na"
echo "i_total_na = $&i_total_na"
echo "i_ota_na = $&i_ota_na"
echo "i_bias_na = $&i_bias_na"
echo "i_fb_na = $&i_fb_na"
echo "i_vcm_na = $&i_vcm_na"
echo "i_ctrl_na = $&i_ctrl_na"
echo "i_alc_na = $&i_alc_na"
echo "i_vddl_na = $&i_vddl_na"
.endc
.end
