* noise_hi: input-referred current noise, high range, 10 Hz to 25 kHz
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end.spice
.param en_level={vdd_logic} rst_level=0 rng_level={vdd_logic}
Iph in 0 dc 100n ac 1

.control
set num_threads=1
* default matrix solver: KLU breaks .noise
* No dec sweep from 10 Hz has a point at 25 kHz, so the sweep runs past the band and
* tia/post_noise.py integrates the densities from 10 Hz to exactly 25 kHz.
noise v(out) Iph dec 20 10 100k
setplot noise1
wrdata noise.dat inoise_spectrum
wrdata noise_out.dat onoise_spectrum
.endc
.end
