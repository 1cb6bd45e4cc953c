* stress4_sleep: largest voltage between any two terminals of every MOSFET of dally_tia4, all four channels powered down with light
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
.param en_level=0 en3_level=0 rst_level={vdd_logic} t_release=1 rng_level=0
.param code=30 ambient=1u led=0 step0=0 step=0 t_step=1u

* channel 3 carries the low range's full scale (2.38 uA with its ambient)
Ifull3 in3 0 1.38u

.control
set num_threads=1
op
write asleep.raw
.endc
.end
