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

