* sample_noise: noise held by one sample on the next stage's 2 pF, switch closed, from .noise
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end.spice
.param en_level={vdd_logic} rst_level=0 rng_level={vdd_logic} iph=100n
Iph in 0 dc {iph} ac 1

* ngspice has no periodic noise analysis, so the sample's noise is the whole spectrum on the
* sampling capacitor with the switch closed. The switch and 2 pF have their own corner near
* 100 MHz, and the sweep runs three decades past it, where under 0.1% of their kT/C is left.
* The run to 1 GHz beside it shows how far the integral has settled.
* The signal-band runs of OUT go past 25 kHz, where no dec sweep from 10 Hz has a point, and
* tia/post_noise.py integrates their densities from 10 Hz to exactly 25 kHz.
.control
set num_threads=1
* default matrix solver: KLU breaks .noise

* high range
op
let ron_ohm = 1/@m.xload.xmswitch.msky130_fd_pr__nfet_01v8_lvt[gds]
let corner_mhz = 1/(2*pi*ron_ohm*2e-12)/1e6
echo "switch_ron_hi_ohm = $&ron_ohm"
echo "switch_corner_hi_mhz = $&corner_mhz"
noise v(xload.hold) Iph dec 20 10 100g
let rms_uv = onoise_total*1e6
echo "sample_hi_uv = $&rms_uv"
noise v(xload.hold) Iph dec 20 10 1g
let rms_uv = onoise_total*1e6
echo "sample_hi_1g_uv = $&rms_uv"
noise v(out) Iph dec 20 10 20meg
let rms_uv = onoise_total*1e6
echo "out_20meg_hi_uv = $&rms_uv"
noise v(out) Iph dec 20 10 100k
setplot previous
wrdata band_hi.dat onoise_spectrum

* low range at its half scale
alterparam rng_level=0
alterparam iph=1u
reset
op
let ron_ohm = 1/@m.xload.xmswitch.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "switch_ron_lo_ohm = $&ron_ohm"
noise v(xload.hold) Iph dec 20 10 100g
let rms_uv = onoise_total*1e6
echo "sample_lo_uv = $&rms_uv"
noise v(xload.hold) Iph dec 20 10 1g
let rms_uv = onoise_total*1e6
echo "sample_lo_1g_uv = $&rms_uv"
noise v(out) Iph dec 20 10 100k
setplot previous
wrdata band_lo.dat onoise_spectrum
.endc
.end
