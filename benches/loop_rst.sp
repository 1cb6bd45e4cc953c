* loop_rst: loop gain and phase margin in reset, high range
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loop_body.spice
.param rst_level={vdd_logic} rng_level={vdd_logic} iph=100n

.control
set num_threads=1
ac dec 20 10 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 100meg
* Tian's injections, combined by tia/post_pm.py --tian
let v1 = ac1.v(y)
let i1 = ac1.i(vprobe)
let v2 = v(y)
let i2 = i(vprobe)
wrdata loop.dat v1 i1 v2 i2
.endc
.end
