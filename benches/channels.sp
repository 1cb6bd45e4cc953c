* channels: channel 3 disabled by its enable while the others run, high range, ambient cancelled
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
.include $ROOT/benches/branches4.spice
.param en_level={vdd_logic} en3_level=0 rst_level={vdd_logic} t_release=2u rng_level={vdd_logic}
.param code=30 ambient=1u led=100n step0=50n step=50n t_step=45u
.csparam logic_high={vdd_logic} supply={vdd}

.control
set num_threads=1
save out0 out1 out2 out3 i(vota) i(vbias) i(vfb) i(vvcm) i(vctrl) i(valc)
tran 10n 85u 0 50n

* channel 3's highest and lowest OUT
let out_off = -1
let out_off_min = 1
meas tran out_off max v(out3) from=0 to=85u
meas tran out_off_min min v(out3) from=0 to=85u
if out_off le -1 or out_off_min ge 1
  echo "channels: no OUT3, so no figure is printed"
  quit 1
end
let out_off_mv = out_off*1e3
let out_off_min_mv = out_off_min*1e3
echo "out_off_mv = $&out_off_mv"
echo "out_off_min_mv = $&out_off_min_mv"

* transimpedance of each running channel from its LED step, and the one farthest from 1 MOhm
let rt_mohm = 1
set unit = _mohm
foreach channel 0 1 2
  let before = -1
  let after = -1
  meas tran before avg v(out$channel) from=40u to=45u
  meas tran after avg v(out$channel) from=80u to=85u
  if before le 0 or after le 0
    echo "channels: no OUT$channel around the LED step, so no figure is printed"
    quit 1
  end
  let rt = (after - before)/50n/1e6
  echo "rt$channel$unit = $&rt"
  if abs(rt - 1) gt abs(rt_mohm - 1)
    let rt_mohm = rt
  end
end
echo "rt_mohm = $&rt_mohm"

* analog-rail current before the step, with three channels and then with four
let i_analog = i(vota) + i(vbias) + i(vfb) + i(vvcm) + i(vctrl) + i(valc)
let i_three = 1
meas tran i_three avg i_analog from=15u to=25u
* the second run starts a new plot, so the first current is kept in a variable
set three = $&i_three
alter ven3 dc = $&logic_high
tran 10n 25u 0 50n
let i_analog = i(vota) + i(vbias) + i(vfb) + i(vvcm) + i(vctrl) + i(valc)
let i_four = 1
meas tran i_four avg i_analog from=15u to=25u
let i_three = $three
if i_three ge 0 or i_four ge 0
  echo "channels: no analog-rail current, so no figure is printed"
  quit 1
end
let p_three_uw = -i_three*supply*1e6
let p_four_uw = -i_four*supply*1e6
let power_ratio = i_three/i_four
echo "p_three_uw = $&p_three_uw"
echo "p_four_uw = $&p_four_uw"
echo "power_ratio = $&power_ratio"
.endc
.end
