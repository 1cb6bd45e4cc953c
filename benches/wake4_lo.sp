* wake4_lo: EN to every channel's output within 1% of final, low range, 1 uA of ambient cancelled by code 30, LED 1 uA stepping by half at 80 us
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
.include $ROOT/benches/wake4_body.spice
.param range_level=0 n_strap=20 m_strap=36 ch_strap=15 code_strap=30
.param ambient=1u led=1u step0=500n step=500n t_step=80u
.csparam rt_scale=1e3 rt_nominal=100 led_step=500n

.control
set num_threads=1
set bench = wake4_lo
set rt_unit = _kohm
save out0 out1 out2 out3 in0 in1 in2 in3 en fb_rst ready xdut.xcore.vcm
tran 20n 120u 0 50n
wrdata wake.dat v(out0) v(out1) v(out2) v(out3) v(en)

.include $ROOT/benches/wake4_measure.spice
.endc
.end
