* stress_wake_lo: largest 2 ns average of the voltage between any two terminals of every MOSFET, from EN to READY, low range at its full scale of 2.38 uA
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_body.spice
* The trapezoidal rule rings by about 10 mV from step to step on the stiff logic nodes, which a
* 2 ns average inside a long step reads as a voltage, so this deck integrates with Gear.
.option method=gear
.param range_level=0 iph=2.38u n_strap=20 m_strap=34

.control
set num_threads=1
tran 20n 62u 0 50n
write stress_wake.raw
.endc
.end
