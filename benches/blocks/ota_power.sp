* ota_power: supply currents of tia_ota and tia_bias, enabled and in power-down
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them.
.option gmin=1e-15

.param tw=40u trel=60u tr=10n

* one supply source per block
VDDA_ota vdda_ota 0 {vdd}
VDDA_bias vdda_bias 0 {vdd}
VDDL_bias vddl_bias 0 {vdd_logic}
VDDL vddl 0 {vdd_logic}

* power-down until tw, reset until trel, then enabled
* The sequencer holds fb_rst high in power-down, so rst_l starts high.
Vpd pd_s 0 pwl(0 {vdd} {tw} {vdd} {tw+tr} 0)
Ven en_s 0 pwl(0 0 {tw} 0 {tw+tr} {vdd_logic})
Vpdl pdl_s 0 pwl(0 {vdd_logic} {tw} {vdd_logic} {tw+tr} 0)
Vrst rst_s 0 pwl(0 {vdd_logic} {trel} {vdd_logic} {trel+tr} 0)
Rctl_pd pd_s pd 1k
Rctl_en en_s en_l 1k
Rctl_pdl pdl_s pd_l 1k
Rctl_rst rst_s rst_l 1k

* reference current through an NMOS mirror
Iref vddl nr 100n
XMR nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMM iref nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xbias vdda_bias 0 vddl_bias iref vbn1 vbp2 pd en_l tia_bias

* VCM, grounded in power-down as tia_vcm does
Vvcm vcm_s 0 pwl(0 0 {tw} 0 {tw+tr} {vdd/3})
Rvcm vcm_s inp 100k
Cvcm inp 0 8p

* p-well to deep n-well junction under each input, as its capacitance at VCM scaled by the
* kit's corner factor. The kit's pw2dn diode has a series resistance of 9e-10 Ohm, too small
* for ngspice to resolve its current at these areas, and the OTA operating point lands railed.
* inp carries three p-wells (two input units and the reset replica), inn two.
Xota vdda_ota 0 inp inn oa vbn1 pd en_l pd_l rst_l pd tia_ota
Cwell_p inp vdda_ota {213f*sw_func_pw_dnw_cj}
Cwell_n inn vdda_ota {171f*sw_func_pw_dnw_cj}

* dark photodiode
Cdiode inn 0 10p
Rdiode inn 0 1G

* high-range feedback and sampling load, switch resistances from fb_switch at slow_cold
Rforce_hi oa fh 2k
Rf_hi fh inn 1meg
Cf_hi fh inn 4p
Rsense fh sense 2k
Rsamp sense samp 2k
Csamp samp 0 2p

* low-range network, closed by force_lo while rst_l is high
Rforce_lo oa fl r={v(rst_l) > vdd_logic/2 ? 400 : 1e12}
Rf_lo fl inn 100k
Cf_lo fl inn 20p

.control
set num_threads=1
save vdda_ota#branch vdda_bias#branch vddl_bias#branch oa
tran 10n 100u
meas tran i_ota_pd avg vdda_ota#branch from=20u to=40u
meas tran i_bias_pd avg vdda_bias#branch from=20u to=40u
meas tran il_bias_pd avg vddl_bias#branch from=20u to=40u
meas tran i_ota_on avg vdda_ota#branch from=80u to=100u
meas tran i_bias_on avg vdda_bias#branch from=80u to=100u
meas tran il_bias_on avg vddl_bias#branch from=80u to=100u
meas tran v_out_on find v(oa) at=100u
let ota_pd_na = -i_ota_pd*1e9
let bias_pd_na = -i_bias_pd*1e9
let bias_vddl_pd_na = -il_bias_pd*1e9
let ota_on_ua = -i_ota_on*1e6
let bias_on_ua = -i_bias_on*1e6
let bias_vddl_on_na = -il_bias_on*1e9
echo "ota_pd_na = $&ota_pd_na"
echo "bias_pd_na = $&bias_pd_na"
echo "bias_vddl_pd_na = $&bias_vddl_pd_na"
echo "ota_on_ua = $&ota_on_ua"
echo "bias_on_ua = $&bias_on_ua"
echo "bias_vddl_on_na = $&bias_vddl_on_na"
echo "out_on_v = $&v_out_on"
.endc
.end
