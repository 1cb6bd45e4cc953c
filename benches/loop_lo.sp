* loop_lo: loop gain and phase margin, low range
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loop_body.spice
.param rst_level=0 rng_level=0 iph=1u

.control
set num_threads=1
ac dec 20 10 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 10 100meg
* Tian's return ratio from the voltage and current injections
let loop = -1/(1 - 1/(2*(ac1.i(vprobe)*v(y) - ac1.v(y)*i(vprobe)) - ac1.v(y) - i(vprobe)))
wrdata loop.dat loop
.endc
.end
