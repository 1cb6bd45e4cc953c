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

* levels, normalized to their own rail
meas tran va find v(vdda) at=1u
meas tran vl find v(vddl) at=1u
let n_pd = v(pd)/va
let n_hold_a = v(hold_a)/va
let n_en_l = v(en_l)/vl
let n_pd_l = v(pd_l)/vl
let n_rst_l = v(rst_l)/vl
let n_hold_l = v(hold_l)/vl
let n_hi = v(hi)/vl
let n_hi_b = v(hi_b)/vl
let n_lo = v(lo)/vl
let n_lo_b = v(lo_b)/vl
let n_force_lo = v(force_lo)/vl
let n_force_lo_b = v(force_lo_b)/vl

* distance from the ideal level: power-down, reset and run in the high range, run in the low range
let e_pd_pd = abs(v(pd)/va - 1)
meas tran lv_pd_pd find e_pd_pd at=19.9u
let e_hold_a_pd = abs(v(hold_a)/va - 1)
meas tran lv_hold_a_pd find e_hold_a_pd at=19.9u
let e_en_l_pd = abs(n_en_l)
meas tran lv_en_l_pd find e_en_l_pd at=19.9u
let e_pd_l_pd = abs(v(pd_l)/vl - 1)
meas tran lv_pd_l_pd find e_pd_l_pd at=19.9u
let e_rst_l_pd = abs(v(rst_l)/vl - 1)
meas tran lv_rst_l_pd find e_rst_l_pd at=19.9u
let e_hold_l_pd = abs(v(hold_l)/vl - 1)
meas tran lv_hold_l_pd find e_hold_l_pd at=19.9u
let e_hi_pd = abs(n_hi)
meas tran lv_hi_pd find e_hi_pd at=19.9u
let e_hi_b_pd = abs(v(hi_b)/va - 1)
meas tran lv_hi_b_pd find e_hi_b_pd at=19.9u
let e_lo_pd = abs(v(lo)/va - 1)
meas tran lv_lo_pd find e_lo_pd at=19.9u
let e_lo_b_pd = abs(n_lo_b)
meas tran lv_lo_b_pd find e_lo_b_pd at=19.9u
let e_force_lo_pd = abs(v(force_lo)/va - 1)
meas tran lv_force_lo_pd find e_force_lo_pd at=19.9u
let e_force_lo_b_pd = abs(n_force_lo_b)
meas tran lv_force_lo_b_pd find e_force_lo_b_pd at=19.9u
let e_pd_rst_hi = abs(n_pd)
meas tran lv_pd_rst_hi find e_pd_rst_hi at=29.9u
let e_hold_a_rst_hi = abs(n_hold_a)
meas tran lv_hold_a_rst_hi find e_hold_a_rst_hi at=29.9u
let e_en_l_rst_hi = abs(v(en_l)/vl - 1)
meas tran lv_en_l_rst_hi find e_en_l_rst_hi at=29.9u
let e_pd_l_rst_hi = abs(n_pd_l)
meas tran lv_pd_l_rst_hi find e_pd_l_rst_hi at=29.9u
let e_rst_l_rst_hi = abs(v(rst_l)/vl - 1)
meas tran lv_rst_l_rst_hi find e_rst_l_rst_hi at=29.9u
let e_hold_l_rst_hi = abs(n_hold_l)
meas tran lv_hold_l_rst_hi find e_hold_l_rst_hi at=29.9u
let e_hi_rst_hi = abs(v(hi)/vl - 1)
meas tran lv_hi_rst_hi find e_hi_rst_hi at=29.9u
let e_hi_b_rst_hi = abs(n_hi_b)
meas tran lv_hi_b_rst_hi find e_hi_b_rst_hi at=29.9u
let e_lo_rst_hi = abs(n_lo)
meas tran lv_lo_rst_hi find e_lo_rst_hi at=29.9u
let e_lo_b_rst_hi = abs(v(lo_b)/va - 1)
meas tran lv_lo_b_rst_hi find e_lo_b_rst_hi at=29.9u
let e_force_lo_rst_hi = abs(v(force_lo)/vl - 1)
meas tran lv_force_lo_rst_hi find e_force_lo_rst_hi at=29.9u
let e_force_lo_b_rst_hi = abs(n_force_lo_b)
meas tran lv_force_lo_b_rst_hi find e_force_lo_b_rst_hi at=29.9u
let e_pd_run_hi = abs(n_pd)
meas tran lv_pd_run_hi find e_pd_run_hi at=39.9u
let e_hold_a_run_hi = abs(n_hold_a)
meas tran lv_hold_a_run_hi find e_hold_a_run_hi at=39.9u
let e_en_l_run_hi = abs(v(en_l)/vl - 1)
meas tran lv_en_l_run_hi find e_en_l_run_hi at=39.9u
let e_pd_l_run_hi = abs(n_pd_l)
meas tran lv_pd_l_run_hi find e_pd_l_run_hi at=39.9u
let e_rst_l_run_hi = abs(n_rst_l)
meas tran lv_rst_l_run_hi find e_rst_l_run_hi at=39.9u
let e_hold_l_run_hi = abs(n_hold_l)
meas tran lv_hold_l_run_hi find e_hold_l_run_hi at=39.9u
let e_hi_run_hi = abs(v(hi)/vl - 1)
meas tran lv_hi_run_hi find e_hi_run_hi at=39.9u
let e_hi_b_run_hi = abs(n_hi_b)
meas tran lv_hi_b_run_hi find e_hi_b_run_hi at=39.9u
let e_lo_run_hi = abs(n_lo)
meas tran lv_lo_run_hi find e_lo_run_hi at=39.9u
let e_lo_b_run_hi = abs(v(lo_b)/vl - 1)
meas tran lv_lo_b_run_hi find e_lo_b_run_hi at=39.9u
let e_force_lo_run_hi = abs(n_force_lo)
meas tran lv_force_lo_run_hi find e_force_lo_run_hi at=39.9u
let e_force_lo_b_run_hi = abs(v(force_lo_b)/vl - 1)
meas tran lv_force_lo_b_run_hi find e_force_lo_b_run_hi at=39.9u
let e_pd_run_lo = abs(n_pd)
meas tran lv_pd_run_lo find e_pd_run_lo at=65u
let e_hold_a_run_lo = abs(n_hold_a)
meas tran lv_hold_a_run_lo find e_hold_a_run_lo at=65u
let e_en_l_run_lo = abs(v(en_l)/vl - 1)
meas tran lv_en_l_run_lo find e_en_l_run_lo at=65u
let e_pd_l_run_lo = abs(n_pd_l)
meas tran lv_pd_l_run_lo find e_pd_l_run_lo at=65u
let e_rst_l_run_lo = abs(n_rst_l)
meas tran lv_rst_l_run_lo find e_rst_l_run_lo at=65u
let e_hold_l_run_lo = abs(n_hold_l)
meas tran lv_hold_l_run_lo find e_hold_l_run_lo at=65u
let e_hi_run_lo = abs(n_hi)
meas tran lv_hi_run_lo find e_hi_run_lo at=65u
let e_hi_b_run_lo = abs(v(hi_b)/vl - 1)
meas tran lv_hi_b_run_lo find e_hi_b_run_lo at=65u
let e_lo_run_lo = abs(v(lo)/vl - 1)
meas tran lv_lo_run_lo find e_lo_run_lo at=65u
let e_lo_b_run_lo = abs(n_lo_b)
meas tran lv_lo_b_run_lo find e_lo_b_run_lo at=65u
let e_force_lo_run_lo = abs(v(force_lo)/vl - 1)
meas tran lv_force_lo_run_lo find e_force_lo_run_lo at=65u
let e_force_lo_b_run_lo = abs(n_force_lo_b)
meas tran lv_force_lo_b_run_lo find e_force_lo_b_run_lo at=65u
compose level_errors values $&lv_pd_pd $&lv_hold_a_pd $&lv_en_l_pd $&lv_pd_l_pd $&lv_rst_l_pd $&lv_hold_l_pd $&lv_hi_pd $&lv_hi_b_pd $&lv_lo_pd $&lv_lo_b_pd $&lv_force_lo_pd $&lv_force_lo_b_pd $&lv_pd_rst_hi $&lv_hold_a_rst_hi $&lv_en_l_rst_hi $&lv_pd_l_rst_hi $&lv_rst_l_rst_hi $&lv_hold_l_rst_hi $&lv_hi_rst_hi $&lv_hi_b_rst_hi $&lv_lo_rst_hi $&lv_lo_b_rst_hi $&lv_force_lo_rst_hi $&lv_force_lo_b_rst_hi $&lv_pd_run_hi $&lv_hold_a_run_hi $&lv_en_l_run_hi $&lv_pd_l_run_hi $&lv_rst_l_run_hi $&lv_hold_l_run_hi $&lv_hi_run_hi $&lv_hi_b_run_hi $&lv_lo_run_hi $&lv_lo_b_run_hi $&lv_force_lo_run_hi $&lv_force_lo_b_run_hi $&lv_pd_run_lo $&lv_hold_a_run_lo $&lv_en_l_run_lo $&lv_pd_l_run_lo $&lv_rst_l_run_lo $&lv_hold_l_run_lo $&lv_hi_run_lo $&lv_hi_b_run_lo $&lv_lo_run_lo $&lv_lo_b_run_lo $&lv_force_lo_run_lo $&lv_force_lo_b_run_lo
let level_err_pct = 100*vecmax(level_errors)
echo "level_err_pct = $&level_err_pct"

* force_lo must not dip below its rail vn while RANGE changes in reset or while the low range releases
let r_force_lo = v(force_lo)/v(xctrl.vn)
* vn itself rises from VDDA to VDDL when hold falls at 26 us, which the ratio skips
meas tran force_lo_min1 min r_force_lo from=1u to=25.9u
meas tran force_lo_min2 min r_force_lo from=27u to=29.9u
meas tran force_lo_min3 min r_force_lo from=40.5u to=69.9u
compose force_lo_lows values $&force_lo_min1 $&force_lo_min2 $&force_lo_min3
let force_lo_dip_pct = 100*(1 - vecmin(force_lo_lows))
echo "force_lo_dip_pct = $&force_lo_dip_pct"

* 10-90% edges after each sequencer edge
let m_pd_20 = v(pd)/va
meas tran t_pd_fall trig m_pd_20 val=0.9 fall=1 td=20u targ m_pd_20 val=0.1 fall=1 td=20u
let m_pd_70 = v(pd)/va
meas tran t_pd_rise trig m_pd_70 val=0.1 rise=1 td=70u targ m_pd_70 val=0.9 rise=1 td=70u
let m_en_l_20 = v(en_l)/vl
meas tran t_en_l_rise trig m_en_l_20 val=0.1 rise=1 td=20u targ m_en_l_20 val=0.9 rise=1 td=20u
let m_en_l_70 = v(en_l)/vl
meas tran t_en_l_fall trig m_en_l_70 val=0.9 fall=1 td=70u targ m_en_l_70 val=0.1 fall=1 td=70u
let m_pd_l_20 = v(pd_l)/vl
meas tran t_pd_l_fall trig m_pd_l_20 val=0.9 fall=1 td=20u targ m_pd_l_20 val=0.1 fall=1 td=20u
let m_pd_l_70 = v(pd_l)/vl
meas tran t_pd_l_rise trig m_pd_l_70 val=0.1 rise=1 td=70u targ m_pd_l_70 val=0.9 rise=1 td=70u
let m_rst_l_30 = v(rst_l)/vl
meas tran t_rst_l_fall trig m_rst_l_30 val=0.9 fall=1 td=30u targ m_rst_l_30 val=0.1 fall=1 td=30u
let m_rst_l_40 = v(rst_l)/vl
meas tran t_rst_l_rise trig m_rst_l_40 val=0.1 rise=1 td=40u targ m_rst_l_40 val=0.9 rise=1 td=40u
let m_hold_l_26 = v(hold_l)/vl
meas tran t_hold_l_fall trig m_hold_l_26 val=0.9 fall=1 td=26u targ m_hold_l_26 val=0.1 fall=1 td=26u
let m_hold_l_70 = v(hold_l)/vl
meas tran t_hold_l_rise trig m_hold_l_70 val=0.1 rise=1 td=70u targ m_hold_l_70 val=0.9 rise=1 td=70u
let m_hold_a_26 = v(hold_a)/va
meas tran t_hold_a_fall trig m_hold_a_26 val=0.9 fall=1 td=26u targ m_hold_a_26 val=0.1 fall=1 td=26u
let m_hold_a_70 = v(hold_a)/va
meas tran t_hold_a_rise trig m_hold_a_70 val=0.1 rise=1 td=70u targ m_hold_a_70 val=0.9 rise=1 td=70u
let m_hi_25 = v(hi)/va
meas tran t_hi_rise trig m_hi_25 val=0.1 rise=1 td=25u targ m_hi_25 val=0.9 rise=1 td=25u
let m_hi_50 = v(hi)/vl
meas tran t_hi_fall trig m_hi_50 val=0.9 fall=1 td=50u targ m_hi_50 val=0.1 fall=1 td=50u
let m_hi_b_25 = v(hi_b)/va
meas tran t_hi_b_fall trig m_hi_b_25 val=0.9 fall=1 td=25u targ m_hi_b_25 val=0.1 fall=1 td=25u
let m_hi_b_50 = v(hi_b)/va
meas tran t_hi_b_rise trig m_hi_b_50 val=0.1 rise=1 td=50u targ m_hi_b_50 val=0.9 rise=1 td=50u
let m_lo_25 = v(lo)/va
meas tran t_lo_fall trig m_lo_25 val=0.9 fall=1 td=25u targ m_lo_25 val=0.1 fall=1 td=25u
let m_lo_50 = v(lo)/vl
meas tran t_lo_rise trig m_lo_50 val=0.1 rise=1 td=50u targ m_lo_50 val=0.9 rise=1 td=50u
let m_lo_b_25 = v(lo_b)/va
meas tran t_lo_b_rise trig m_lo_b_25 val=0.1 rise=1 td=25u targ m_lo_b_25 val=0.9 rise=1 td=25u
let m_lo_b_50 = v(lo_b)/va
meas tran t_lo_b_fall trig m_lo_b_50 val=0.9 fall=1 td=50u targ m_lo_b_50 val=0.1 fall=1 td=50u
let m_force_lo_30 = v(force_lo)/vl
meas tran t_force_lo_fall trig m_force_lo_30 val=0.9 fall=1 td=30u targ m_force_lo_30 val=0.1 fall=1 td=30u
let m_force_lo_40 = v(force_lo)/vl
meas tran t_force_lo_rise trig m_force_lo_40 val=0.1 rise=1 td=40u targ m_force_lo_40 val=0.9 rise=1 td=40u
let m_force_lo_b_30 = v(force_lo_b)/vl
meas tran t_force_lo_b_rise trig m_force_lo_b_30 val=0.1 rise=1 td=30u targ m_force_lo_b_30 val=0.9 rise=1 td=30u
let m_force_lo_b_40 = v(force_lo_b)/vl
meas tran t_force_lo_b_fall trig m_force_lo_b_40 val=0.9 fall=1 td=40u targ m_force_lo_b_40 val=0.1 fall=1 td=40u
compose edges_vdda values $&t_pd_fall $&t_pd_rise $&t_hold_a_fall $&t_hold_a_rise
let t_edge_vdda_ns = 1e9*vecmax(edges_vdda)
echo "t_edge_vdda_ns = $&t_edge_vdda_ns"
compose edges_vddl values $&t_en_l_rise $&t_en_l_fall $&t_pd_l_fall $&t_pd_l_rise $&t_rst_l_fall $&t_rst_l_rise $&t_hold_l_fall $&t_hold_l_rise $&t_hi_rise $&t_hi_fall $&t_hi_b_fall $&t_hi_b_rise $&t_lo_fall $&t_lo_rise $&t_lo_b_rise $&t_lo_b_fall $&t_force_lo_fall $&t_force_lo_rise $&t_force_lo_b_rise $&t_force_lo_b_fall
let t_edge_vddl_ns = 1e9*vecmax(edges_vddl)
echo "t_edge_vddl_ns = $&t_edge_vddl_ns"
let t_pd_fall_ns = 1e9*t_pd_fall
echo "t_pd_fall_ns = $&t_pd_fall_ns"
let t_pd_rise_ns = 1e9*t_pd_rise
echo "t_pd_rise_ns = $&t_pd_rise_ns"
let t_en_l_rise_ns = 1e9*t_en_l_rise
echo "t_en_l_rise_ns = $&t_en_l_rise_ns"
let t_en_l_fall_ns = 1e9*t_en_l_fall
echo "t_en_l_fall_ns = $&t_en_l_fall_ns"
let t_pd_l_fall_ns = 1e9*t_pd_l_fall
echo "t_pd_l_fall_ns = $&t_pd_l_fall_ns"
let t_pd_l_rise_ns = 1e9*t_pd_l_rise
echo "t_pd_l_rise_ns = $&t_pd_l_rise_ns"
let t_rst_l_fall_ns = 1e9*t_rst_l_fall
echo "t_rst_l_fall_ns = $&t_rst_l_fall_ns"
let t_rst_l_rise_ns = 1e9*t_rst_l_rise
echo "t_rst_l_rise_ns = $&t_rst_l_rise_ns"
let t_hold_l_fall_ns = 1e9*t_hold_l_fall
echo "t_hold_l_fall_ns = $&t_hold_l_fall_ns"
let t_hold_l_rise_ns = 1e9*t_hold_l_rise
echo "t_hold_l_rise_ns = $&t_hold_l_rise_ns"
let t_hold_a_fall_ns = 1e9*t_hold_a_fall
echo "t_hold_a_fall_ns = $&t_hold_a_fall_ns"
let t_hold_a_rise_ns = 1e9*t_hold_a_rise
echo "t_hold_a_rise_ns = $&t_hold_a_rise_ns"
let t_hi_rise_ns = 1e9*t_hi_rise
echo "t_hi_rise_ns = $&t_hi_rise_ns"
let t_hi_fall_ns = 1e9*t_hi_fall
echo "t_hi_fall_ns = $&t_hi_fall_ns"
let t_hi_b_fall_ns = 1e9*t_hi_b_fall
echo "t_hi_b_fall_ns = $&t_hi_b_fall_ns"
let t_hi_b_rise_ns = 1e9*t_hi_b_rise
echo "t_hi_b_rise_ns = $&t_hi_b_rise_ns"
let t_lo_fall_ns = 1e9*t_lo_fall
echo "t_lo_fall_ns = $&t_lo_fall_ns"
let t_lo_rise_ns = 1e9*t_lo_rise
echo "t_lo_rise_ns = $&t_lo_rise_ns"
let t_lo_b_rise_ns = 1e9*t_lo_b_rise
echo "t_lo_b_rise_ns = $&t_lo_b_rise_ns"
let t_lo_b_fall_ns = 1e9*t_lo_b_fall
echo "t_lo_b_fall_ns = $&t_lo_b_fall_ns"
let t_force_lo_fall_ns = 1e9*t_force_lo_fall
echo "t_force_lo_fall_ns = $&t_force_lo_fall_ns"
let t_force_lo_rise_ns = 1e9*t_force_lo_rise
echo "t_force_lo_rise_ns = $&t_force_lo_rise_ns"
let t_force_lo_b_rise_ns = 1e9*t_force_lo_b_rise
echo "t_force_lo_b_rise_ns = $&t_force_lo_b_rise_ns"
let t_force_lo_b_fall_ns = 1e9*t_force_lo_b_fall
echo "t_force_lo_b_fall_ns = $&t_force_lo_b_fall_ns"
.endc
.end
