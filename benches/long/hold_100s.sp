* hold_100s: front end held enabled and out of reset for 100 s, drift of IN - VCM and OUT, high range at 20 nA
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice

Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* wake as the op bench does: ana_en at 5 us, hold released at 11 us and fb_rst at 25 us, 1 kOhm
* sources, 10 ns edges
Ven en_s 0 pwl(0 0 5u 0 5.01u {vdd_logic})
Vrst rst_s 0 pwl(0 {vdd_logic} 25u {vdd_logic} 25.01u 0)
Vrng rng_s 0 {vdd_logic}
Vhold hold_s 0 pwl(0 {vdd_logic} 11u {vdd_logic} 11.01u 0)
Ren en_s ana_en 1k
Rrst rst_s fb_rst 1k
Rrng rng_s rng_hi 1k
Rhold hold_s hold 1k

xdut vdda 0 vddl in out iref ana_en fb_rst rng_hi hold dally_tia
xpd in 0 bench_photodiode
Iph in 0 20n
xref iref 0 bench_iref
xload out 0 vddl bench_sample

.control
set num_threads=1

* the wake and the loop settle on short steps, then the steps grow to 0.1 s
save in out xdut.xcore.vcm xdut.xcore.xota.d1 xdut.xcore.xota.d2 xdut.xcore.xota.cm
tran 0.1 100 0 0.1
let in_vcm = v(in) - v(xdut.xcore.vcm)

* a failed meas keeps its old value, so each one is preset and checked
let unset = -1e3
let in_vcm_start = unset
let in_vcm_1ms = unset
let in_vcm_1s = unset
let in_vcm_10s = unset
let in_vcm_100s = unset
let out_start = unset
let out_1ms = unset
let out_1s = unset
let out_10s = unset
let out_100s = unset
let d1_end = unset
let d2_end = unset
let cm_end = unset
meas tran in_vcm_start find in_vcm at=125u
meas tran in_vcm_1ms find in_vcm at=1m
meas tran in_vcm_1s find in_vcm at=1
meas tran in_vcm_10s find in_vcm at=10
meas tran in_vcm_100s find in_vcm at=100
meas tran out_start find v(out) at=125u
meas tran out_1ms find v(out) at=1m
meas tran out_1s find v(out) at=1
meas tran out_10s find v(out) at=10
meas tran out_100s find v(out) at=100
meas tran d1_end find v(xdut.xcore.xota.d1) at=100
meas tran d2_end find v(xdut.xcore.xota.d2) at=100
meas tran cm_end find v(xdut.xcore.xota.cm) at=100
if in_vcm_start lt -1 or in_vcm_1ms lt -1 or in_vcm_1s lt -1 or in_vcm_10s lt -1 or in_vcm_100s lt -1
  echo "hold_100s: a measure of IN - VCM failed, so no figure is printed"
  quit 1
end
if out_start lt -1 or out_1ms lt -1 or out_1s lt -1 or out_10s lt -1 or out_100s lt -1
  echo "hold_100s: a measure of OUT failed, so no figure is printed"
  quit 1
end
if d1_end lt -1 or d2_end lt -1 or cm_end lt -1
  echo "hold_100s: a measure of the OTA nets failed, so no figure is printed"
  quit 1
end

* settled values 100 us after release, and the drift from them
let in_vcm_mv = in_vcm_start*1e3
let out_mv = out_start*1e3
let in_vcm_drift_1ms_mv = (in_vcm_1ms - in_vcm_start)*1e3
let in_vcm_drift_1s_mv = (in_vcm_1s - in_vcm_start)*1e3
let in_vcm_drift_10s_mv = (in_vcm_10s - in_vcm_start)*1e3
let in_vcm_drift_100s_mv = (in_vcm_100s - in_vcm_start)*1e3
let out_drift_1ms_mv = (out_1ms - out_start)*1e3
let out_drift_1s_mv = (out_1s - out_start)*1e3
let out_drift_10s_mv = (out_10s - out_start)*1e3
let out_drift_100s_mv = (out_100s - out_start)*1e3
let d1_100s_mv = d1_end*1e3
let d2_100s_mv = d2_end*1e3
let cm_100s_mv = cm_end*1e3
echo "in_vcm_mv = $&in_vcm_mv"
echo "out_mv = $&out_mv"
echo "in_vcm_drift_1ms_mv = $&in_vcm_drift_1ms_mv"
echo "in_vcm_drift_1s_mv = $&in_vcm_drift_1s_mv"
echo "in_vcm_drift_10s_mv = $&in_vcm_drift_10s_mv"
echo "in_vcm_drift_100s_mv = $&in_vcm_drift_100s_mv"
echo "out_drift_1ms_mv = $&out_drift_1ms_mv"
echo "out_drift_1s_mv = $&out_drift_1s_mv"
echo "out_drift_10s_mv = $&out_drift_10s_mv"
echo "out_drift_100s_mv = $&out_drift_100s_mv"
echo "d1_100s_mv = $&d1_100s_mv"
echo "d2_100s_mv = $&d2_100s_mv"
echo "cm_100s_mv = $&cm_100s_mv"
.endc
.end
