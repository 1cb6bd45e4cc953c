* ac_hi: transimpedance and -3 dB bandwidth, high range
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end.spice
.param en_level={vdd_logic} rst_level=0 rng_level={vdd_logic}
Iph in 0 dc 100n ac 1

.control
set num_threads=1
ac dec 20 100 10meg
wrdata ac.dat v(out)
meas ac rt_dc find vm(out) at=100
let rt_mohm = rt_dc/1e6
echo "rt_mohm = $&rt_mohm"
.endc
.end
