* wake_lo_full_bottom: EN to output within 1% of final, low range at its full scale of 2.38 uA, N and M at the bottom of their window
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_body.spice
.param range_level=0 iph=2.38u n_strap=20 m_strap=34

.control
set num_threads=1
set bench = wake_lo_full_bottom
save out en in fb_rst ready xdut.xcore.vcm
tran 20n 80u 0 50n
wrdata wake.dat v(out) v(en)

.include $ROOT/benches/wake_measure.spice
.endc
.end
