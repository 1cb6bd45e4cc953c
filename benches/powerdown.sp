* powerdown: analog-rail current in power-down, with each block's branch and the logic rail
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/branches.spice
.param en_level=0 rst_level={vdd_logic} rng_level={vdd_logic}

.control
set num_threads=1
tran 1u 300u
meas tran i_ota avg i(vota) from=200u to=300u
meas tran i_bias avg i(vbias) from=200u to=300u
meas tran i_fb avg i(vfb) from=200u to=300u
meas tran i_vcm avg i(vvcm) from=200u to=300u
meas tran i_ctrl avg i(vctrl) from=200u to=300u
meas tran i_vddl avg i(vddl) from=200u to=300u
* a negative branch current means the logic rail feeds the analog rail, and it stays negative here
let i_pd_na = -(i_ota + i_bias + i_fb + i_vcm + i_ctrl)*1e9
let i_ota_na = -i_ota*1e9
let i_bias_na = -i_bias*1e9
let i_fb_na = -i_fb*1e9
let i_vcm_na = -i_vcm*1e9
let i_ctrl_na = -i_ctrl*1e9
let i_vddl_na = -i_vddl*1e9
echo "i_pd_na = $&i_pd_na"
echo "i_ota_na = $&i_ota_na"
echo "i_bias_na = $&i_bias_na"
echo "i_fb_na = $&i_fb_na"
echo "i_vcm_na = $&i_vcm_na"
echo "i_ctrl_na = $&i_ctrl_na"
echo "i_vddl_na = $&i_vddl_na"
.endc
.end
