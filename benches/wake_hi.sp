* wake_hi: EN to output within 1% of final, high range, photocurrent 100n stepping by half at 80 us
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/spice/dally_tia.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/wake_body.spice
.param range_level={vdd_logic} iph=100n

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
meas tran t_release when v(fb_rst)=half fall=1
meas tran t_ready when v(ready)=half rise=1
if t_en lt 0 or t_release lt 0 or t_ready lt 0
  echo "wake_hi: the sequencer did not release, so no figure is printed"
  quit 1
end
let t_ready_us = (t_ready - t_en)/1u
echo "t_ready_us = $&t_ready_us"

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
let rt_mohm = (out_after - out_before)/50n/1e6
echo "rt_mohm = $&rt_mohm"
.endc
.end
