* wake_hi: EN to OUT within 1% of final, for the model's comparison
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_body.spice
.param range_level={vdd_logic} iph=100n n_strap=20 m_strap=36


.control
set num_threads=1
save out en ana_en fb_rst ready xdut.xcore.vcm
tran 20n 80u 0 50n
wrdata wake.dat v(out) v(xdut.xcore.vcm) v(fb_rst) v(ready) v(en)
.endc
.end
