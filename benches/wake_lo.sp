* wake_lo: EN to output within 1% of final, low range, photocurrent 1u stepping by half at 80 us
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_body.spice
.param range_level=0 iph=1u

.control
set num_threads=1
save out en in fb_rst ready xdut.xcore.vcm
tran 20n 120u 0 50n
wrdata wake.dat v(out) v(en)

* a failed meas keeps its old value, so each time is preset and checked
let half = half_logic
let t_en = -1
let t_release = -1
let t_ready = -1
meas tran t_en when v(en)=half rise=1
if t_en lt 0
  echo "wake_lo: EN did not rise, so no figure is printed"
  quit 1
end

* fb_rst and hold dip for a few ns as the sequencer's outputs come up, so the release is
* looked for after EN
meas tran t_release when v(fb_rst)=half fall=1 td=$&t_en
meas tran t_ready when v(ready)=half rise=1
if t_release lt 0 or t_ready lt 0
  echo "wake_lo: the sequencer did not release, so no figure is printed"
  quit 1
end
let t_ready_us = (t_ready - t_en)/1u
echo "t_ready_us = $&t_ready_us"

* lowest OUT and IN from EN to READY, from VSSA
let out_min = 1
let in_min = 1
meas tran out_min min v(out) from=$&t_en to=$&t_ready
meas tran in_min min v(in) from=$&t_en to=$&t_ready
if out_min ge 1 or in_min ge 1
  echo "wake_lo: no minimum of OUT or IN, so no figure is printed"
  quit 1
end
let out_min_mv = out_min*1e3
let in_min_mv = in_min*1e3
echo "out_min_mv = $&out_min_mv"
echo "in_min_mv = $&in_min_mv"

* OUT at the READY edge against the final output, both from VSSA
let out_ready = -1e3
let out_final = -1
meas tran out_ready find v(out) at=$&t_ready
meas tran out_final avg v(out) from=76u to=80u
if out_ready lt -1 or out_final le 0
  echo "wake_lo: no OUT at READY or no final output, so no figure is printed"
  quit 1
end
let err_ready_pct = 100*(out_ready - out_final)/out_final
echo "err_ready_pct = $&err_ready_pct"

* V(IN) - V(VCM) over the last reset cycle
let error = v(in) - v(xdut.xcore.vcm)
let from = t_release - 1u
let to = t_release - 20n
meas tran vin_vcm avg error from=$&from to=$&to
let vin_vcm_mv = vin_vcm*1e3
echo "vin_vcm_mv = $&vin_vcm_mv"

* IN after release against IN in reset: what the reset captured wrongly
meas tran vin_reset avg v(in) from=$&from to=$&to
meas tran vin_settled avg v(in) from=76u to=80u
let vin_shift_mv = (vin_settled - vin_reset)*1e3
echo "vin_shift_mv = $&vin_shift_mv"

* transimpedance from the photocurrent step after READY
meas tran out_before avg v(out) from=76u to=80u
meas tran out_after avg v(out) from=116u to=120u
let rt_kohm = (out_after - out_before)/0.5u/1e3
echo "rt_kohm = $&rt_kohm"
.endc
.end
