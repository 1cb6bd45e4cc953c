* power: analog-rail current of the whole front end, awake in the dark and in power-down
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice

Vddl vddl 0 {vdd_logic}
Vlow low 0 0
Vhigh high 0 {vdd_logic}

* awake, high range, out of reset, hold low
Vdda_on vdda_on 0 {vdd}
Ren_on high en_on 1k
Rrst_on low rst_on 1k
Rrng_on high rng_on 1k
Rhold_on low hold_on 1k
xon vdda_on 0 vddl in_on out_on iref_on en_on rst_on rng_on hold_on dally_tia
xpd_on in_on 0 bench_photodiode
xref_on iref_on 0 bench_iref
xload_on out_on 0 vddl bench_sample

* powered down, as the sequencer leaves it: reset and hold high
Vdda_off vdda_off 0 {vdd}
Ren_off low en_off 1k
Rrst_off high rst_off 1k
Rrng_off high rng_off 1k
Rhold_off high hold_off 1k
xoff vdda_off 0 vddl in_off out_off iref_off en_off rst_off rng_off hold_off dally_tia
xpd_off in_off 0 bench_photodiode
xref_off iref_off 0 bench_iref
xload_off out_off 0 vddl bench_sample

.control
set num_threads=1
save vdda_on#branch vdda_off#branch
tran 0.1u 60u
meas tran i_on avg vdda_on#branch from=30u to=60u
meas tran i_off avg vdda_off#branch from=30u to=60u
let i_on_ua = -i_on*1e6
let i_pd_na = -i_off*1e9
echo "i_on_ua = $&i_on_ua"
echo "i_pd_na = $&i_pd_na"
.endc
.end
