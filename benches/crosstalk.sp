* crosstalk: largest move of another channel's OUT for a full-scale LED step on channel 0, high range, four channels with ambient cancelled
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_vcm.spice
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_fb.spice
.include $ROOT/build/netlist/tia_any.spice
.include $ROOT/build/netlist/tia_disable.spice
.include $ROOT/build/netlist/tia_alc.spice
.include $ROOT/spice/dally_tia4.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/front_end4.spice
.param en_level={vdd_logic} en3_level={vdd_logic} rst_level={vdd_logic} t_release=2u rng_level={vdd_logic}
.param code=30 ambient=1u led=100n step0=238n step=0 t_step=60u

.control
set num_threads=1
save out0 out1 out2 out3
tran 10n 95u 0 50n

* channel 0's step, from the 4 us before it to the last 5 us
let before0 = -1
let after0 = -1
meas tran before0 avg v(out0) from=56u to=60u
meas tran after0 avg v(out0) from=90u to=95u
if before0 le 0 or after0 le 0
  echo "crosstalk: no OUT0 around the step, so no figure is printed"
  quit 1
end
let step_out0 = after0 - before0
if step_out0 le 0
  echo "crosstalk: OUT0 did not rise with its LED, so no figure is printed"
  quit 1
end
let step_mv = step_out0*1e3
echo "step_mv = $&step_mv"

* each other channel's largest move after the step from its level before it
let worst = 0
set unit = _uv
foreach channel 1 2 3
  let before = -1
  let high = -1
  let low = 1
  meas tran before avg v(out$channel) from=56u to=60u
  meas tran high max v(out$channel) from=60u to=95u
  meas tran low min v(out$channel) from=60u to=95u
  if before le 0 or high lt 0 or low ge 1
    echo "crosstalk: no OUT$channel around the step, so no figure is printed"
    quit 1
  end
  let move = high - before
  if before - low gt move
    let move = before - low
  end
  let move_uv = move*1e6
  echo "move$channel$unit = $&move_uv"
  if move gt worst
    let worst = move
  end
end
if worst le 0
  echo "crosstalk: no move of any other channel was measured, so no figure is printed"
  quit 1
end
let crosstalk_db = 20*log10(worst/step_out0)
echo "crosstalk_db = $&crosstalk_db"
.endc
.end
