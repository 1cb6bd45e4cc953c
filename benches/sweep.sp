* sweep: OUT against photocurrent from 0 to twice full scale in each range, slow ramps after a wake
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice

* A ramp in a transient, not .dc: a .dc point that fails is not reported, and .dc starts from the
* enabled .op rather than from the wake that the chip reads after. High range first, then low.
.param rng_level={vdd_logic} full_scale=238n

Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* wake as the sequencer does it: ana_en at 5 us, hold released at 11 us and fb_rst at 25 us, 1 kOhm
* sources, 10 ns edges
Ven en_s 0 pwl(0 0 5u 0 5.01u {vdd_logic})
Vrst rst_s 0 pwl(0 {vdd_logic} 25u {vdd_logic} 25.01u 0)
Vrng rng_s 0 {rng_level}
Vhold hold_s 0 pwl(0 {vdd_logic} 11u {vdd_logic} 11.01u 0)
Ren en_s ana_en 1k
Rrst rst_s fb_rst 1k
Rrng rng_s rng_hi 1k
Rhold hold_s hold 1k

xdut vdda 0 vddl in out iref ana_en fb_rst rng_hi hold dally_tia
xpd in 0 bench_photodiode
xref iref 0 bench_iref
xload out 0 vddl bench_sample

* Dark until 100 us, then 0 to twice full scale in 2 ms, read through Vph. The loop lags the ramp
* by about Rf Cf (4 us, or 0.4% of full scale) at every point alike, so the end-point line absorbs it.
Vph in ph 0
Iph ph 0 pwl(0 0 100u 0 2.1m {2*full_scale})

.control
set num_threads=1
save out vph#branch

tran 1u 2.1m 100u 1u
wrdata sweep_hi.dat v(out) i(vph)

alterparam rng_level=0
alterparam full_scale=2.38u
reset
tran 1u 2.1m 100u 1u
wrdata sweep_lo.dat v(out) i(vph)
.endc
.end
