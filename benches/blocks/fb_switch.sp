* tia_fb switch on-resistance, off leakage and power-down current
.include $ROOT/build/netlist/tia_fb.spice

.param vcm_level={vdd/3}
.param vtop={vdd-0.1}

vddl vddl 0 {vdd_logic}
vhi_on on_src 0 {vdd_logic}
vrst_on rst_on_src 0 {vdd}

* force and sense switches: OTA output at the top of the swing, IN held at VCM
vdda1 vdda1 0 {vdd}
xfh vdda1 0 vddl in1 out1 ota1 a1 b1 c1 d1 e1 f1 tia_fb
vin1 in1 0 {vcm_level}
vota1 ota1 0 {vtop}
ra1 on_src a1 1k
rb1 0 b1 1k
rc1 0 c1 1k
rd1 on_src d1 1k
re1 0 e1 1k
rf1 rst_on_src f1 1k
xs1 out1 vddl s1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs1 s1 0 2p

vdda2 vdda2 0 {vdd}
xfl vdda2 0 vddl in2 out2 ota2 a2 b2 c2 d2 e2 f2 tia_fb
vin2 in2 0 {vcm_level}
vota2 ota2 0 {vtop}
ra2 0 a2 1k
rb2 on_src b2 1k
rc2 on_src c2 1k
rd2 0 d2 1k
re2 0 e2 1k
rf2 rst_on_src f2 1k
xs2 out2 vddl s2 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs2 s2 0 2p

* reset switch on, 10 mV across it
vdda3 vdda3 0 {vdd}
xrs vdda3 0 vddl in3 out3 ota3 a3 b3 c3 d3 e3 f3 tia_fb
vin3 in3 0 {vcm_level}
vota3 ota3 0 {vcm_level+0.01}
ra3 on_src a3 1k
rb3 0 b3 1k
rc3 0 c3 1k
rd3 on_src d3 1k
re3 rst_on_src e3 1k
rf3 0 f3 1k
xs3 out3 vddl s3 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs3 s3 0 2p

* power-down: reset on, OTA output clamped to VSSA, photodiode on IN
vdda4 vdda4 0 {vdd}
vddl4 vddl4 0 {vdd_logic}
xpd vdda4 0 vddl4 in4 out4 0 a4 b4 c4 d4 e4 f4 tia_fb
cd4 in4 0 10p
rd4 in4 0 1g
ra4 on_src a4 1k
rb4 0 b4 1k
rc4 0 c4 1k
rd4b on_src d4 1k
re4 rst_on_src e4 1k
rf4 0 f4 1k
xs4 out4 vddl s4 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs4 s4 0 2p

.control
set num_threads=1
op

let ron_force_hi_kohm = (v(ota1) - v(xfh.fh))/(-i(vota1))/1e3
let ron_force_lo_kohm = (v(ota2) - v(xfl.fl))/(-i(vota2))/1e3
let ron_sense_hi_kohm = 1/(@m.xfh.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xfh.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[gds])/1e3
let ron_sense_lo_kohm = 1/(@m.xfl.xmsl_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xfl.xmsl_p.msky130_fd_pr__pfet_01v8_lvt[gds])/1e3
let i_rst = -i(vota3) - (v(ota3) - v(in3))/(v(ota1) - v(in1))*(-i(vota1))
let ron_rst_kohm = (v(ota3) - v(in3))/i_rst/1e3
let v_rst_1ua_mv = 1e-6*ron_rst_kohm*1e3*1e3
echo "ron_force_hi_kohm = $&ron_force_hi_kohm"
echo "ron_force_lo_kohm = $&ron_force_lo_kohm"
echo "ron_sense_hi_kohm = $&ron_sense_hi_kohm"
echo "ron_sense_lo_kohm = $&ron_sense_lo_kohm"
echo "ron_rst_kohm = $&ron_rst_kohm"
echo "v_rst_1ua_mv = $&v_rst_1ua_mv"

* off leakage in operation, OTA output at the top of the swing
let i_rst_off_pa = @m.xfh.xmrst_n.msky130_fd_pr__nfet_01v8_lvt[id]*1e12
let i_lo_off_pa = (@m.xfh.xmfl_n.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xfh.xmfl_p.msky130_fd_pr__pfet_01v8_lvt[id])*1e12
let i_hi_off_pa = (@m.xfl.xmfh_n.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xfl.xmfh_p.msky130_fd_pr__pfet_01v8_lvt[id])*1e12
echo "i_rst_off_pa = $&i_rst_off_pa"
echo "i_lo_off_pa = $&i_lo_off_pa"
echo "i_hi_off_pa = $&i_hi_off_pa"

tran 10n 40u
meas tran i_pd_vdda avg i(vdda4) from=20u to=40u
meas tran i_pd_vddl avg i(vddl4) from=20u to=40u
let i_pd_vdda_na = -i_pd_vdda*1e9
let i_pd_vddl_na = -i_pd_vddl*1e9
echo "i_pd_vdda_na = $&i_pd_vdda_na"
echo "i_pd_vddl_na = $&i_pd_vddl_na"
.endc
.end
