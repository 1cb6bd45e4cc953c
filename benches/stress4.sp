* stress4: largest voltage between any two terminals of every MOSFET of dally_tia4, one channel disabled with light while the others run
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
.param en_level={vdd_logic} en3_level=0 rst_level={vdd_logic} t_release=2u rng_level=0
.param code=30 ambient=1u led=0 step0=0 step=0 t_step=1u
.csparam logic={vdd_logic}

* channel 3 carries the low range's full scale (2.38 uA with its ambient)
Ifull3 in3 0 1.38u

* Channels 0 to 2 run in the low range with 1 uA of ambient cancelled by code 30, and the
* disabled channel 3 sits in reset with its output clamped.
* The trapezoidal rule rings by about 1 mV from step to step on the logic nodes, which a
* 2 ns average inside a long step reads as a voltage, so this deck integrates with Gear.
.option method=gear
.control
set num_threads=1
tran 10n 30u 0 50n
write running.raw
.endc
.end
