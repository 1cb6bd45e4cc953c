* offset: output offset from VCM at zero photocurrent, high range
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end.spice

.param en_level={vdd_logic} rst_level=0 rng_level={vdd_logic}


.control
set num_threads=1
op
let vos_mv = (v(out) - v(xdut.xcore.vcm))*1e3
let vin_mv = (v(in) - v(xdut.xcore.vcm))*1e3
echo "vos_mv = $&vos_mv"
echo "vin_mv = $&vin_mv"
.endc
.end
