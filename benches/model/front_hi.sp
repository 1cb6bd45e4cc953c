* front_hi: transimpedance, bandwidth, input noise and sampled noise of the whole front end, high range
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
* past 25 kHz, which no dec sweep from 10 Hz hits: the model bench ends the band there
noise v(out) Iph dec 20 10 100k
setplot noise1
wrdata front_noise.dat inoise_spectrum
* whole spectrum on the sampling capacitor, to three decades past the switch's own corner
noise v(xload.hold) Iph dec 20 10 100g
let sample_uv = onoise_total*1e6
echo "sample_uv = $&sample_uv"
ac dec 20 100 10meg
wrdata front_ac.dat v(out)
.endc
.end
