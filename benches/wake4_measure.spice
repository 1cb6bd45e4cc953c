* four-channel wake figures, shared by the wake4 decks inside their .control after tran and wrdata
* The deck sets the variables bench (its name) and rt_unit (_mohm or _kohm), and the .csparam
* values rt_scale (Ohm in that unit), rt_nominal (the nominal value in it) and led_step (A).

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

* each channel, and the worst of the four
let out_min_worst = 1
let in_min_worst = 1
let err_ready_worst = 0
let vin_vcm_worst = 0
let vin_shift_worst = 0
let rt_worst = rt_nominal
let from = t_release - 1u
let to = t_release - 20n
set mv = _mv
set pct = _pct
foreach channel 0 1 2 3
  let out_min = 1
  let in_min = 1
  let out_ready = -1e3
  let out_final = -1
  let out_after = -1
  let vin_vcm = -1e3
  let vin_reset = -1e3
  let vin_settled = -1e3

  * lowest OUT and IN from EN to READY, from VSSA
  meas tran out_min min v(out$channel) from=$&t_en to=$&t_ready
  meas tran in_min min v(in$channel) from=$&t_en to=$&t_ready

  * OUT at READY, before the LED step and after it
  meas tran out_ready find v(out$channel) at=$&t_ready
  meas tran out_final avg v(out$channel) from=76u to=80u
  meas tran out_after avg v(out$channel) from=116u to=120u

  * V(IN) - V(VCM) over the last reset cycle, and IN in it and after settling
  let error = v(in$channel) - v(xdut.xcore.vcm)
  meas tran vin_vcm avg error from=$&from to=$&to
  meas tran vin_reset avg v(in$channel) from=$&from to=$&to
  meas tran vin_settled avg v(in$channel) from=76u to=80u

  if out_min ge 1 or in_min ge 1 or out_ready lt -1 or out_final le 0 or out_after le 0
    echo "$bench: no OUT$channel or IN$channel to measure, so no figure is printed"
    quit 1
  end
  if vin_vcm lt -1 or vin_reset lt -1 or vin_settled lt -1
    echo "$bench: no IN$channel in the last reset cycle or after settling, so no figure is printed"
    quit 1
  end

  let in_min_mv = in_min*1e3
  let err_ready_pct = 100*(out_ready - out_final)/out_final
  let vin_vcm_mv = vin_vcm*1e3
  let vin_shift_mv = (vin_settled - vin_reset)*1e3
  let rt = (out_after - out_final)/led_step/rt_scale
  echo "in_min$channel$mv = $&in_min_mv"
  echo "err_ready$channel$pct = $&err_ready_pct"
  echo "vin_vcm$channel$mv = $&vin_vcm_mv"
  echo "vin_shift$channel$mv = $&vin_shift_mv"
  echo "rt$channel$rt_unit = $&rt"

  if out_min lt out_min_worst
    let out_min_worst = out_min
  end
  if in_min lt in_min_worst
    let in_min_worst = in_min
  end
  if abs(err_ready_pct) gt abs(err_ready_worst)
    let err_ready_worst = err_ready_pct
  end
  if abs(vin_vcm_mv) gt abs(vin_vcm_worst)
    let vin_vcm_worst = vin_vcm_mv
  end
  if abs(vin_shift_mv) gt abs(vin_shift_worst)
    let vin_shift_worst = vin_shift_mv
  end
  if abs(rt - rt_nominal) gt abs(rt_worst - rt_nominal)
    let rt_worst = rt
  end
end

let out_min_mv = out_min_worst*1e3
let in_min_mv = in_min_worst*1e3
echo "out_min_mv = $&out_min_mv"
echo "in_min_mv = $&in_min_mv"
echo "err_ready_pct = $&err_ready_worst"
echo "vin_vcm_mv = $&vin_vcm_worst"
echo "vin_shift_mv = $&vin_shift_worst"
echo "rt$rt_unit = $&rt_worst"
