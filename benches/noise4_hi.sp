* noise4_hi: input-referred current noise of channel 0, high range, 10 Hz to 25 kHz, DAC at code 30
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
set bench = noise4_hi
.include $ROOT/benches/awake4_check.spice

* default matrix solver: KLU breaks .noise
* No dec sweep from 10 Hz has a point at 25 kHz, so the sweep runs past the band and
* tia/post_noise.py integrates the densities from 10 Hz to exactly 25 kHz.
noise v(out0) Iled0 dec 20 10 100k
setplot noise1
wrdata noise.dat inoise_spectrum
wrdata noise_out.dat onoise_spectrum
.endc
.end
