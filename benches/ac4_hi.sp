* ac4_hi: transimpedance and -3 dB bandwidth of channel 0, high range, four channels with ambient cancelled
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
.include $ROOT/benches/front_end4.spice
.param en_level={vdd_logic} en3_level={vdd_logic} rst_level=0 t_release=1u rng_level={vdd_logic}
.param code=30 ambient=1u led=100n step0=0 step=0 t_step=1u

.control
set num_threads=1
set bench = ac4_hi
.include $ROOT/benches/awake4_check.spice

ac dec 20 100 10meg
wrdata ac.dat v(out0)
let rt_dc = -1
meas ac rt_dc find vm(out0) at=100
if rt_dc le 0
  echo "ac4_hi: no response of OUT0 at 100 Hz, so no figure is printed"
  quit 1
end
let rt_mohm = rt_dc/1e6
echo "rt_mohm = $&rt_mohm"
.endc
.end
