* op: OTA operating point after a wake from power-down, high range at 20 nA, and from a plain .op
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice

Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* ana_en rises at 5 us, hold falls 6 us and fb_rst 20 us later, through 1 kOhm with 10 ns edges.
* The dc values are what the plain .op sees (enabled, out of reset). ngspice starts a transient
* from the dc values too, so they are set to the power-down levels before the transient.
Ven en_s 0 dc {vdd_logic} pwl(0 0 5u 0 5.01u {vdd_logic})
Vrst rst_s 0 dc 0 pwl(0 {vdd_logic} 25u {vdd_logic} 25.01u 0)
Vrng rng_s 0 {vdd_logic}
Vhold hold_s 0 dc 0 pwl(0 {vdd_logic} 11u {vdd_logic} 11.01u 0)
Ren en_s ana_en 1k
Rrst rst_s fb_rst 1k
Rrng rng_s rng_hi 1k
Rhold hold_s hold 1k

xdut vdda 0 vddl in out iref ana_en fb_rst rng_hi hold dally_tia
xpd in 0 bench_photodiode
Iph in 0 20n
xref iref 0 bench_iref
xload out 0 vddl bench_sample

.csparam half_logic={vdd_logic/2}

.control
set num_threads=1
let half = half_logic

* A MOS in weak inversion saturates at about 4 kT/q, so the headroom is also given in kT/q
* at the run's own temperature.
let thermal_mv = 8.617333e-2*($temp + 273.15)

* plain .op, the point that .ac and .noise start from
op
if v(ana_en) lt half or v(fb_rst) gt half
  echo "op: the plain .op was not taken enabled and out of reset, so no figure is printed"
  quit 1
end
let d1 = v(xdut.xcore.xota.d1)
let d2 = v(xdut.xcore.xota.d2)
let cm = v(xdut.xcore.xota.cm)
let dc_d1_mv = d1*1e3
let dc_d2_mv = d2*1e3
let dc_cm_mv = cm*1e3
let dc_vds_pair_mv = d1*1e3
if d2 lt d1
  let dc_vds_pair_mv = d2*1e3
end
let dc_vsd_load_mv = (v(vdda) - d1)*1e3
if d2 gt d1
  let dc_vsd_load_mv = (v(vdda) - d2)*1e3
end
let dc_cm_shift_mv = (cm - (d1 + d2)/2)*1e3
let dc_out_mv = v(out)*1e3
let dc_vds_pair_kt = dc_vds_pair_mv/thermal_mv
let dc_vsd_load_kt = dc_vsd_load_mv/thermal_mv
echo "dc_d1_mv = $&dc_d1_mv"
echo "dc_d2_mv = $&dc_d2_mv"
echo "dc_cm_mv = $&dc_cm_mv"
echo "dc_vds_pair_mv = $&dc_vds_pair_mv"
echo "dc_vsd_load_mv = $&dc_vsd_load_mv"
echo "dc_cm_shift_mv = $&dc_cm_shift_mv"
echo "dc_out_mv = $&dc_out_mv"
echo "dc_vds_pair_kt = $&dc_vds_pair_kt"
echo "dc_vsd_load_kt = $&dc_vsd_load_kt"

* wake through the reset phase, then hold for 120 us
let full_logic = 2*half
alter ven dc = 0
alter vrst dc = $&full_logic
alter vhold dc = $&full_logic
save vdda out fb_rst xdut.xcore.xota.d1 xdut.xcore.xota.d2 xdut.xcore.xota.cm
tran 20n 145u 0 50n

* a failed meas keeps its old value, so each one is preset and checked
let unset = -1e3
let t_release = unset
let vdda_late = unset
let d1_late = unset
let d2_late = unset
let cm_late = unset
let out_late = unset
let d1_before = unset
let d2_before = unset
let cm_before = unset
let out_before = unset
meas tran t_release when v(fb_rst)=half fall=1
meas tran vdda_late avg v(vdda) from=125u to=145u
meas tran d1_late avg v(xdut.xcore.xota.d1) from=125u to=145u
meas tran d2_late avg v(xdut.xcore.xota.d2) from=125u to=145u
meas tran cm_late avg v(xdut.xcore.xota.cm) from=125u to=145u
meas tran out_late avg v(out) from=125u to=145u
meas tran d1_before avg v(xdut.xcore.xota.d1) from=105u to=125u
meas tran d2_before avg v(xdut.xcore.xota.d2) from=105u to=125u
meas tran cm_before avg v(xdut.xcore.xota.cm) from=105u to=125u
meas tran out_before avg v(out) from=105u to=125u
if t_release lt 0 or vdda_late lt 0 or d1_late lt -1 or d2_late lt -1 or cm_late lt -1 or out_late lt -1
  echo "op: a measure of the late window failed, so no figure is printed"
  quit 1
end
if d1_before lt -1 or d2_before lt -1 or cm_before lt -1 or out_before lt -1
  echo "op: a measure of the window before failed, so no figure is printed"
  quit 1
end

* averages over 100 to 120 us after release, when OUT has long settled
let vdda_mv = vdda_late*1e3
let d1_mv = d1_late*1e3
let d2_mv = d2_late*1e3
let cm_mv = cm_late*1e3
let vds_pair_mv = d1_mv
if d2_mv lt d1_mv
  let vds_pair_mv = d2_mv
end
let vsd_load_mv = vdda_mv - d1_mv
if d2_mv gt d1_mv
  let vsd_load_mv = vdda_mv - d2_mv
end
let cm_shift_mv = cm_mv - (d1_mv + d2_mv)/2
let out_mv = out_late*1e3
let vds_pair_kt = vds_pair_mv/thermal_mv
let vsd_load_kt = vsd_load_mv/thermal_mv

* largest move of d1, d2, cm or OUT from the 20 us before
let drift_mv = abs(d1_late - d1_before)*1e3
if abs(d2_late - d2_before)*1e3 gt drift_mv
  let drift_mv = abs(d2_late - d2_before)*1e3
end
if abs(cm_late - cm_before)*1e3 gt drift_mv
  let drift_mv = abs(cm_late - cm_before)*1e3
end
if abs(out_late - out_before)*1e3 gt drift_mv
  let drift_mv = abs(out_late - out_before)*1e3
end

echo "vdda_mv = $&vdda_mv"
echo "d1_mv = $&d1_mv"
echo "d2_mv = $&d2_mv"
echo "cm_mv = $&cm_mv"
echo "vds_pair_mv = $&vds_pair_mv"
echo "vsd_load_mv = $&vsd_load_mv"
echo "cm_shift_mv = $&cm_shift_mv"
echo "vds_pair_kt = $&vds_pair_kt"
echo "vsd_load_kt = $&vsd_load_kt"
echo "out_mv = $&out_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
