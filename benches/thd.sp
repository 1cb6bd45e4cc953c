* thd: high range, 150 mV peak output at 1 kHz
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end.spice

.param en_level={vdd_logic} rst_level=0 rng_level={vdd_logic}
Iph in 0 sin(150n 150n 1k)

.control
set num_threads=1
tran 0.5u 3m 0 0.5u
wrdata thd.dat v(out)
.endc
.end
