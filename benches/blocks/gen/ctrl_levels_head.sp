* tia_ctrl output levels, edges and power-down leakage
.include $ROOT/build/netlist/tia_ctrl.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* sequencer outputs through 1 kOhm, 10 ns edges
* RANGE changes only while fb_rst is high, as the sequencer does, and the last release
* comes in the low range, where force_lo must stay high.
ven en_src 0 pwl(0 0 20u 0 20.01u {vdd_logic} 70u {vdd_logic} 70.01u 0)
vrst rst_src 0 pwl(0 {vdd_logic} 30u {vdd_logic} 30.01u 0 40u 0 40.01u {vdd_logic} 55u {vdd_logic} 55.01u 0)
vrng rng_src 0 pwl(0 0 25u 0 25.01u {vdd_logic} 50u {vdd_logic} 50.01u 0)
r1 en_src ana_en 1k
r2 rst_src fb_rst 1k
r3 rng_src rng_hi 1k

* hold falls 6 us after ana_en, as the sequencer releases the OTA output clamp
vhold hold_src 0 pwl(0 {vdd_logic} 26u {vdd_logic} 26.01u 0 70u 0 70.01u {vdd_logic})
r4 hold_src hold 1k

xctrl vdda 0 vddl ana_en fb_rst rng_hi hold pd en_l pd_l rst_l hold_l hi hi_b lo lo_b force_lo force_lo_b
+ hold_a tia_ctrl

* gate loads of the blocks with their wiring
* pd_l drives the two output-stage headers of the OTA (about 67 fF of gate at tt).
cpd pd 0 50f
cen en_l 0 50f
cpdl pd_l 0 80f
crst rst_l 0 30f
chold hold_l 0 10f
chi hi 0 30f
chib hi_b 0 30f
clo lo 0 30f
clob lo_b 0 30f
cflo force_lo 0 30f
cflob force_lo_b 0 30f
* hold_a drives the OTA's clamp and the 24 um clamp of tia_fb
chold_a hold_a 0 40f

.control
set num_threads=1
save all @m.xctrl.xmn_rst_l.msky130_fd_pr__nfet_01v8[id] @m.xctrl.xmp_rst_l_b.msky130_fd_pr__pfet_01v8[id]
+ @m.xctrl.xmn_force_lo1.msky130_fd_pr__nfet_01v8[id] @m.xctrl.xmp_force_lo_b.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 80u

* supply currents, power-down then enabled
meas tran i_pd_a avg i(vdda) from=10u to=19.9u
meas tran i_pd_l avg i(vddl) from=10u to=19.9u
meas tran i_on_a avg i(vdda) from=35u to=39.9u
meas tran i_on_l avg i(vddl) from=35u to=39.9u
let i_pd_vdda_na = -i_pd_a*1e9
let i_pd_vddl_na = -i_pd_l*1e9
let i_on_vdda_na = -i_on_a*1e9
let i_on_vddl_na = -i_on_l*1e9
echo "i_pd_vdda_na = $&i_pd_vdda_na"
echo "i_pd_vddl_na = $&i_pd_vddl_na"
echo "i_on_vdda_na = $&i_on_vdda_na"
echo "i_on_vddl_na = $&i_on_vddl_na"

* power-down leakage of the rst_l and force_lo stages, from their off devices
* The model's [id] takes the sign of its internal drain, so magnitudes are used.
let leak_rst_l = abs(@m.xctrl.xmn_rst_l.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xctrl.xmp_rst_l_b.msky130_fd_pr__pfet_01v8[id])
let leak_force_lo = abs(@m.xctrl.xmn_force_lo1.msky130_fd_pr__nfet_01v8[id])
let leak_force_lo_b = abs(@m.xctrl.xmp_force_lo_b.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran i_leak_rst_l avg leak_rst_l from=10u to=19.9u
meas tran i_leak_force_lo avg leak_force_lo from=10u to=19.9u
meas tran i_leak_force_lo_b avg leak_force_lo_b from=10u to=19.9u
let i_pd_rst_l_pa = i_leak_rst_l*1e12
let i_pd_force_lo_pa = i_leak_force_lo*1e12
let i_pd_force_lo_b_pa = i_leak_force_lo_b*1e12
echo "i_pd_rst_l_pa = $&i_pd_rst_l_pa"
echo "i_pd_force_lo_pa = $&i_pd_force_lo_pa"
echo "i_pd_force_lo_b_pa = $&i_pd_force_lo_b_pa"

