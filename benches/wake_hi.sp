* wake_hi: EN to output within 1% of final, high range, photocurrent 100n stepping by half at 80 us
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
set bench = wake_hi
save out en in fb_rst ready xdut.xcore.vcm
tran 20n 120u 0 50n
wrdata wake.dat v(out) v(en)

.include $ROOT/benches/wake_measure.spice

* transimpedance from the photocurrent step after READY
let out_before = -1
let out_after = -1
meas tran out_before avg v(out) from=76u to=80u
meas tran out_after avg v(out) from=116u to=120u
if out_before le 0 or out_after le 0
  echo "$bench: no OUT around the photocurrent step, so no figure is printed"
  quit 1
end
let rt_mohm = (out_after - out_before)/50n/1e6
echo "rt_mohm = $&rt_mohm"
.endc
.end
