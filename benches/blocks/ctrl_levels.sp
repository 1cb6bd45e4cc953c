* tia_ctrl output levels, edges and power-down leakage
.include $ROOT/build/netlist/tia_ctrl.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* sequencer outputs through 1 kOhm, 10 ns edges
ven en_src 0 pwl(0 0 20u 0 20.01u {vdd_logic} 70u {vdd_logic} 70.01u 0)
vrst rst_src 0 pwl(0 {vdd_logic} 30u {vdd_logic} 30.01u 0 60u 0 60.01u {vdd_logic})
vrng rng_src 0 pwl(0 0 40u 0 40.01u {vdd_logic} 50u {vdd_logic} 50.01u 0)
r1 en_src ana_en 1k
r2 rst_src fb_rst 1k
r3 rng_src rng_hi 1k

xctrl vdda 0 vddl ana_en fb_rst rng_hi pd pd_b rst rst_b en_l pd_l hi hi_b lo lo_b tia_ctrl

* switch gates across the blocks, rst and rst_b with the reset switch and its dummy
cpd pd 0 50f
cpdb pd_b 0 50f
crst rst 0 200f
crstb rst_b 0 115f
cen en_l 0 50f
cpdl pd_l 0 50f
chi hi 0 30f
chib hi_b 0 30f
clo lo 0 30f
clob lo_b 0 30f

.control
set num_threads=1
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

* levels, normalized to their own rail
meas tran va find v(vdda) at=1u
meas tran vl find v(vddl) at=1u
let n_pd = v(pd)/va
let n_pd_b = v(pd_b)/va
let n_rst = v(rst)/va
let n_rst_b = v(rst_b)/va
let n_en_l = v(en_l)/vl
let n_pd_l = v(pd_l)/vl
let n_hi = v(hi)/vl
let n_hi_b = v(hi_b)/vl
let n_lo = v(lo)/vl
let n_lo_b = v(lo_b)/vl

* distance from the ideal level, power-down at 19.9 us, enabled in the high range at 45 us
let e_pd_pd = abs(n_pd - 1)
meas tran lv_pd_pd find e_pd_pd at=19.9u
let e_pd_b_pd = abs(n_pd_b - 0)
meas tran lv_pd_b_pd find e_pd_b_pd at=19.9u
let e_rst_pd = abs(n_rst - 1)
meas tran lv_rst_pd find e_rst_pd at=19.9u
let e_rst_b_pd = abs(n_rst_b - 0)
meas tran lv_rst_b_pd find e_rst_b_pd at=19.9u
let e_en_l_pd = abs(n_en_l - 0)
meas tran lv_en_l_pd find e_en_l_pd at=19.9u
let e_pd_l_pd = abs(n_pd_l - 1)
meas tran lv_pd_l_pd find e_pd_l_pd at=19.9u
let e_hi_pd = abs(n_hi - 0)
meas tran lv_hi_pd find e_hi_pd at=19.9u
let e_hi_b_pd = abs(n_hi_b - 1)
meas tran lv_hi_b_pd find e_hi_b_pd at=19.9u
let e_lo_pd = abs(n_lo - 1)
meas tran lv_lo_pd find e_lo_pd at=19.9u
let e_lo_b_pd = abs(n_lo_b - 0)
meas tran lv_lo_b_pd find e_lo_b_pd at=19.9u
let e_pd_on = abs(n_pd - 0)
meas tran lv_pd_on find e_pd_on at=45u
let e_pd_b_on = abs(n_pd_b - 1)
meas tran lv_pd_b_on find e_pd_b_on at=45u
let e_rst_on = abs(n_rst - 0)
meas tran lv_rst_on find e_rst_on at=45u
let e_rst_b_on = abs(n_rst_b - 1)
meas tran lv_rst_b_on find e_rst_b_on at=45u
let e_en_l_on = abs(n_en_l - 1)
meas tran lv_en_l_on find e_en_l_on at=45u
let e_pd_l_on = abs(n_pd_l - 0)
meas tran lv_pd_l_on find e_pd_l_on at=45u
let e_hi_on = abs(n_hi - 1)
meas tran lv_hi_on find e_hi_on at=45u
let e_hi_b_on = abs(n_hi_b - 0)
meas tran lv_hi_b_on find e_hi_b_on at=45u
let e_lo_on = abs(n_lo - 0)
meas tran lv_lo_on find e_lo_on at=45u
let e_lo_b_on = abs(n_lo_b - 1)
meas tran lv_lo_b_on find e_lo_b_on at=45u
compose level_errors values $&lv_pd_pd $&lv_pd_b_pd $&lv_rst_pd $&lv_rst_b_pd $&lv_en_l_pd $&lv_pd_l_pd $&lv_hi_pd $&lv_hi_b_pd $&lv_lo_pd $&lv_lo_b_pd $&lv_pd_on $&lv_pd_b_on $&lv_rst_on $&lv_rst_b_on $&lv_en_l_on $&lv_pd_l_on $&lv_hi_on $&lv_hi_b_on $&lv_lo_on $&lv_lo_b_on
let level_err_pct = 100*vecmax(level_errors)
echo "level_err_pct = $&level_err_pct"

* 10-90% edges after each sequencer edge
meas tran t_pd_fall trig n_pd val=0.9 fall=1 td=20u targ n_pd val=0.1 fall=1 td=20u
meas tran t_pd_rise trig n_pd val=0.1 rise=1 td=70u targ n_pd val=0.9 rise=1 td=70u
meas tran t_pd_b_rise trig n_pd_b val=0.1 rise=1 td=20u targ n_pd_b val=0.9 rise=1 td=20u
meas tran t_pd_b_fall trig n_pd_b val=0.9 fall=1 td=70u targ n_pd_b val=0.1 fall=1 td=70u
meas tran t_rst_fall trig n_rst val=0.9 fall=1 td=30u targ n_rst val=0.1 fall=1 td=30u
meas tran t_rst_rise trig n_rst val=0.1 rise=1 td=60u targ n_rst val=0.9 rise=1 td=60u
meas tran t_rst_b_rise trig n_rst_b val=0.1 rise=1 td=30u targ n_rst_b val=0.9 rise=1 td=30u
meas tran t_rst_b_fall trig n_rst_b val=0.9 fall=1 td=60u targ n_rst_b val=0.1 fall=1 td=60u
meas tran t_en_l_rise trig n_en_l val=0.1 rise=1 td=20u targ n_en_l val=0.9 rise=1 td=20u
meas tran t_en_l_fall trig n_en_l val=0.9 fall=1 td=70u targ n_en_l val=0.1 fall=1 td=70u
meas tran t_pd_l_fall trig n_pd_l val=0.9 fall=1 td=20u targ n_pd_l val=0.1 fall=1 td=20u
meas tran t_pd_l_rise trig n_pd_l val=0.1 rise=1 td=70u targ n_pd_l val=0.9 rise=1 td=70u
meas tran t_hi_rise trig n_hi val=0.1 rise=1 td=40u targ n_hi val=0.9 rise=1 td=40u
meas tran t_hi_fall trig n_hi val=0.9 fall=1 td=50u targ n_hi val=0.1 fall=1 td=50u
meas tran t_hi_b_fall trig n_hi_b val=0.9 fall=1 td=40u targ n_hi_b val=0.1 fall=1 td=40u
meas tran t_hi_b_rise trig n_hi_b val=0.1 rise=1 td=50u targ n_hi_b val=0.9 rise=1 td=50u
meas tran t_lo_fall trig n_lo val=0.9 fall=1 td=40u targ n_lo val=0.1 fall=1 td=40u
meas tran t_lo_rise trig n_lo val=0.1 rise=1 td=50u targ n_lo val=0.9 rise=1 td=50u
meas tran t_lo_b_rise trig n_lo_b val=0.1 rise=1 td=40u targ n_lo_b val=0.9 rise=1 td=40u
meas tran t_lo_b_fall trig n_lo_b val=0.9 fall=1 td=50u targ n_lo_b val=0.1 fall=1 td=50u
compose edges_vdda values $&t_pd_fall $&t_pd_rise $&t_pd_b_rise $&t_pd_b_fall $&t_rst_fall $&t_rst_rise $&t_rst_b_rise $&t_rst_b_fall
let t_edge_vdda_ns = 1e9*vecmax(edges_vdda)
echo "t_edge_vdda_ns = $&t_edge_vdda_ns"
compose edges_vddl values $&t_en_l_rise $&t_en_l_fall $&t_pd_l_fall $&t_pd_l_rise $&t_hi_rise $&t_hi_fall $&t_hi_b_fall $&t_hi_b_rise $&t_lo_fall $&t_lo_rise $&t_lo_b_rise $&t_lo_b_fall
let t_edge_vddl_ns = 1e9*vecmax(edges_vddl)
echo "t_edge_vddl_ns = $&t_edge_vddl_ns"
let t_pd_fall_ns = 1e9*t_pd_fall
echo "t_pd_fall_ns = $&t_pd_fall_ns"
let t_pd_rise_ns = 1e9*t_pd_rise
echo "t_pd_rise_ns = $&t_pd_rise_ns"
let t_pd_b_rise_ns = 1e9*t_pd_b_rise
echo "t_pd_b_rise_ns = $&t_pd_b_rise_ns"
let t_pd_b_fall_ns = 1e9*t_pd_b_fall
echo "t_pd_b_fall_ns = $&t_pd_b_fall_ns"
let t_rst_fall_ns = 1e9*t_rst_fall
echo "t_rst_fall_ns = $&t_rst_fall_ns"
let t_rst_rise_ns = 1e9*t_rst_rise
echo "t_rst_rise_ns = $&t_rst_rise_ns"
let t_rst_b_rise_ns = 1e9*t_rst_b_rise
echo "t_rst_b_rise_ns = $&t_rst_b_rise_ns"
let t_rst_b_fall_ns = 1e9*t_rst_b_fall
echo "t_rst_b_fall_ns = $&t_rst_b_fall_ns"
let t_en_l_rise_ns = 1e9*t_en_l_rise
echo "t_en_l_rise_ns = $&t_en_l_rise_ns"
let t_en_l_fall_ns = 1e9*t_en_l_fall
echo "t_en_l_fall_ns = $&t_en_l_fall_ns"
let t_pd_l_fall_ns = 1e9*t_pd_l_fall
echo "t_pd_l_fall_ns = $&t_pd_l_fall_ns"
let t_pd_l_rise_ns = 1e9*t_pd_l_rise
echo "t_pd_l_rise_ns = $&t_pd_l_rise_ns"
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
.endc
.end
