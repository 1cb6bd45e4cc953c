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

* high range, 20 nA and 150 nA
op
let out_hi_1 = v(out)
alter Iph dc=150n
op
let out_hi_2 = v(out)

* low range, 0.2 uA and 1.5 uA
alter Vrng dc=0
alter Iph dc=0.2u
op
let out_lo_1 = v(out)
alter Iph dc=1.5u
op
let out_lo_2 = v(out)

let rt_hi = (out_hi_2 - out_hi_1)/130n
let rt_lo = (out_lo_2 - out_lo_1)/1.3u
let gain_ratio = rt_hi/rt_lo
let rt_hi_mohm = rt_hi/1e6
let rt_lo_kohm = rt_lo/1e3
echo "rt_hi_mohm = $&rt_hi_mohm"
echo "rt_lo_kohm = $&rt_lo_kohm"
echo "gain_ratio = $&gain_ratio"
.endc
.end
