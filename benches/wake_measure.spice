* wake figures, shared by the wake decks inside their .control after tran and wrdata
* The deck sets the variable bench to its own name for the messages.

* a failed meas keeps its old value, so each time is preset and checked
let half = half_logic
let t_en = -1
let t_release = -1
let t_ready = -1
meas tran t_en when v(en)=half rise=1
if t_en lt 0
  echo "$bench: EN did not rise, so no figure is printed"
  quit 1
end

* fb_rst and hold dip for a few ns as the sequencer's outputs come up, so the release is
* looked for after EN
meas tran t_release when v(fb_rst)=half fall=1 td=$&t_en
meas tran t_ready when v(ready)=half rise=1
if t_release lt 0 or t_ready lt 0
  echo "$bench: the sequencer did not release, so no figure is printed"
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
  echo "$bench: no minimum of OUT or IN, so no figure is printed"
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
  echo "$bench: no OUT at READY or no final output, so no figure is printed"
  quit 1
end
let err_ready_pct = 100*(out_ready - out_final)/out_final
echo "err_ready_pct = $&err_ready_pct"

* V(IN) - V(VCM) over the last reset cycle
let vin_vcm = -1e3
let vin_reset = -1e3
let vin_settled = -1e3
let error = v(in) - v(xdut.xcore.vcm)
let from = t_release - 1u
let to = t_release - 20n
meas tran vin_vcm avg error from=$&from to=$&to
meas tran vin_reset avg v(in) from=$&from to=$&to
meas tran vin_settled avg v(in) from=76u to=80u
if vin_vcm lt -1 or vin_reset lt -1 or vin_settled lt -1
  echo "$bench: no IN in the last reset cycle or after settling, so no figure is printed"
  quit 1
end
let vin_vcm_mv = vin_vcm*1e3
echo "vin_vcm_mv = $&vin_vcm_mv"

* IN after release against IN in reset: what the reset captured wrongly
let vin_shift_mv = (vin_settled - vin_reset)*1e3
echo "vin_shift_mv = $&vin_shift_mv"
