* loop4_hi: loop gain and phase margin of channel 0, high range, four channels with ambient cancelled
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
.include $ROOT/benches/loop4_body.spice
.param en_level={vdd_logic} en3_level={vdd_logic} rst_level=0 t_release=1u rng_level={vdd_logic}
.param code=30 ambient=1u led=100n step0=0 step=0 t_step=1u

.control
set num_threads=1
set bench = loop4_hi
.include $ROOT/benches/awake4_check.spice

* channel 0's LED carries no ac input here
alter @iled0[acmag]=0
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
