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
noise v(out) Iph dec 20 10 25k
setplot noise1
wrdata noise.dat inoise_spectrum
setplot noise2
let in_na = inoise_total*1e9
let out_uv = onoise_total*1e6
echo "in_rms_na = $&in_na"
echo "out_rms_uv = $&out_uv"
.endc
.end
