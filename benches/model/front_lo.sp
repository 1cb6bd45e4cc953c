* front_lo: transimpedance and bandwidth of the whole front end, low range
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end.spice
.param en_level={vdd_logic} rst_level=0 rng_level=0
Iph in 0 dc 1u ac 1

.control
set num_threads=1
ac dec 20 100 10meg
wrdata front_ac.dat v(out)
.endc
.end
