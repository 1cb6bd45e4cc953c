* tia_fb force and sense switches: on-resistance, off leakage and power-down current
.include $ROOT/build/netlist/tia_fb.spice

.param vcm_level={vdd/3}
.param vtop={vdd-0.1}

vddl vddl 0 {vdd_logic}
von on_src 0 {vdd_logic}

* high range, OTA output at the top of the swing, IN held at VCM
vdda1 vdda1 0 {vdd}
xfh vdda1 0 in1 out1 ota1 hi1 hib1 lo1 lob1 flo1 flob1 tia_fb
vin1 in1 0 {vcm_level}
vota1 ota1 0 {vtop}
rg11 on_src hi1 1k
rg12 0 hib1 1k
rg13 0 lo1 1k
rg14 on_src lob1 1k
rg15 0 flo1 1k
rg16 on_src flob1 1k
xs1 out1 vddl s1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs1 s1 0 2p

* low range, same levels
vdda2 vdda2 0 {vdd}
xfl vdda2 0 in2 out2 ota2 hi2 hib2 lo2 lob2 flo2 flob2 tia_fb
vin2 in2 0 {vcm_level}
vota2 ota2 0 {vtop}
rg21 0 hi2 1k
rg22 on_src hib2 1k
rg23 on_src lo2 1k
rg24 0 lob2 1k
rg25 on_src flo2 1k
rg26 0 flob2 1k
xs2 out2 vddl s2 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs2 s2 0 2p

* reset in the high range, OTA output 10 mV above VCM
vdda3 vdda3 0 {vdd}
xrs vdda3 0 in3 out3 ota3 hi3 hib3 lo3 lob3 flo3 flob3 tia_fb
vin3 in3 0 {vcm_level}
vota3 ota3 0 {vcm_level+0.01}
rg31 on_src hi3 1k
rg32 0 hib3 1k
rg33 0 lo3 1k
rg34 on_src lob3 1k
rg35 on_src flo3 1k
rg36 0 flob3 1k
xs3 out3 vddl s3 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs3 s3 0 2p

* power-down: reset held, OTA output clamped to VSSA, photodiode on IN
vdda4 vdda4 0 {vdd}
xpd vdda4 0 in4 out4 0 hi4 hib4 lo4 lob4 flo4 flob4 tia_fb
cd4 in4 0 10p
rd4 in4 0 1g
rg41 on_src hi4 1k
rg42 0 hib4 1k
rg43 0 lo4 1k
rg44 on_src lob4 1k
rg45 on_src flo4 1k
rg46 0 flob4 1k
xs4 out4 vddl s4 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cs4 s4 0 2p

.control
set num_threads=1
op

* on-resistance, force from the source current and sense from gds at zero drop
let ron_force_hi_kohm = (v(ota1) - v(xfh.fh))/(-i(vota1))/1e3
let ron_force_lo_kohm = (v(ota2) - v(xfl.fl))/(-i(vota2))/1e3
let ron_force_lo_rst_kohm = 1/(@m.xrs.xmfl_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xrs.xmfl_p.msky130_fd_pr__pfet_01v8_lvt[gds])/1e3
let ron_sense_hi_kohm = 1/(@m.xfh.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xfh.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[gds])/1e3
let ron_sense_lo_kohm = 1/(@m.xfl.xmsl_n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xfl.xmsl_p.msky130_fd_pr__pfet_01v8_lvt[gds])/1e3
echo "ron_force_hi_kohm = $&ron_force_hi_kohm"
echo "ron_force_lo_kohm = $&ron_force_lo_kohm"
echo "ron_force_lo_rst_kohm = $&ron_force_lo_rst_kohm"
echo "ron_sense_hi_kohm = $&ron_sense_hi_kohm"
echo "ron_sense_lo_kohm = $&ron_sense_lo_kohm"

* off leakage into the idle network
* The model's [id] takes the sign of its internal drain, which swaps when the drain
* is the low side, so the magnitudes of the two devices are added.
let i_force_lo_off_pa = (abs(@m.xfh.xmfl_n.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xfh.xmfl_p.msky130_fd_pr__pfet_01v8_lvt[id]))*1e12
let i_sense_lo_off_pa = (abs(@m.xfh.xmsl_n.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xfh.xmsl_p.msky130_fd_pr__pfet_01v8_lvt[id]))*1e12
let i_force_hi_off_pa = (abs(@m.xfl.xmfh_n.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xfl.xmfh_p.msky130_fd_pr__pfet_01v8_lvt[id]))*1e12
let i_sense_hi_off_pa = (abs(@m.xfl.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xfl.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[id]))*1e12
echo "i_force_lo_off_pa = $&i_force_lo_off_pa"
echo "i_sense_lo_off_pa = $&i_sense_lo_off_pa"
echo "i_force_hi_off_pa = $&i_force_hi_off_pa"
echo "i_sense_hi_off_pa = $&i_sense_hi_off_pa"

tran 10n 40u
meas tran i_pd_vdda avg i(vdda4) from=20u to=40u
let i_pd_vdda_na = -i_pd_vdda*1e9
echo "i_pd_vdda_na = $&i_pd_vdda_na"
.endc
.end
