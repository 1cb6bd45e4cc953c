* stress: largest voltage between any two terminals of every MOSFET, power-down and awake in both ranges, dark and at full scale
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end.spice
.param en_level=0 rst_level={vdd_logic} rng_level={vdd_logic}
Iph in 0 0
.csparam logic={vdd_logic}

* Each state is an operating point with the logic levels as the sequencer leaves them:
* power-down with fb_rst and hold high, awake with both low. The light is dark or the
* slow_cold full scale of a range (238 nA high, 2.38 uA low); power-down takes both, as
* the range stays latched whatever the light does in sleep.
.control
set num_threads=1

alter @vrng[dc] = logic
alter @vrst[dc] = logic
alter @ven[dc] = 0
alter @vhold[dc] = logic
alter @iph[dc] = 0
op
write pd_hi_dark.raw
alter @iph[dc] = 238n
op
write pd_hi_full.raw
alter @iph[dc] = 2.38u
op
write pd_hi_over.raw

alter @vrng[dc] = 0
alter @iph[dc] = 0
op
write pd_lo_dark.raw
alter @iph[dc] = 238n
op
write pd_lo_part.raw
alter @iph[dc] = 2.38u
op
write pd_lo_full.raw
let in_sleep_lo_mv = v(in)*1e3
let out_sleep_lo_mv = v(out)*1e3
echo "in_sleep_lo_mv = $&in_sleep_lo_mv"
echo "out_sleep_lo_mv = $&out_sleep_lo_mv"

alter @vrst[dc] = 0
alter @ven[dc] = logic
alter @vhold[dc] = 0
alter @iph[dc] = 0
op
write on_lo_dark.raw
alter @iph[dc] = 2.38u
op
write on_lo_full.raw

alter @vrng[dc] = logic
alter @iph[dc] = 0
op
write on_hi_dark.raw
alter @iph[dc] = 238n
op
write on_hi_full.raw
.endc
.end
