* ratio: high-range over low-range DC transimpedance
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end.spice

.param en_level={vdd_logic} rst_level=0 rng_level={vdd_logic}
Iph in 0 dc 20n

.control
set num_threads=1

* two photocurrents in each range, both under 80% of the slow_cold full scale
dc Iph 20n 150n 130n
alter Vrng dc=0
dc Iph 0.2u 1.5u 1.3u
let rt_hi = (dc1.v(out)[1] - dc1.v(out)[0])/130e-9
let rt_lo = (v(out)[1] - v(out)[0])/1.3e-6
let gain_ratio = rt_hi/rt_lo
let rt_hi_mohm = rt_hi/1e6
let rt_lo_kohm = rt_lo/1e3
echo "rt_hi_mohm = $&rt_hi_mohm"
echo "rt_lo_kohm = $&rt_lo_kohm"
echo "gain_ratio = $&gain_ratio"
.endc
.end
