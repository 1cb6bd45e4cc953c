* stress_wake_hi: largest 2 ns average of the voltage between any two terminals of every MOSFET, from EN to READY, high range at its full scale of 238 nA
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
.param range_level={vdd_logic} iph=238n n_strap=20 m_strap=34

.control
set num_threads=1
tran 20n 62u 0 50n
write stress_wake.raw
.endc
.end
