* bias_startup: tia_bias released from power-down, vbn1 and vbp2 settling
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them.
.option gmin=1e-15

.param ton=5u tr=10n

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}

* power-down released at ton, reset held throughout as the sequencer does
Vpd pd_s 0 pwl(0 {vdd} {ton} {vdd} {ton+tr} 0)
Ven en_s 0 pwl(0 0 {ton} 0 {ton+tr} {vdd_logic})
Vpdl pdl_s 0 pwl(0 {vdd_logic} {ton} {vdd_logic} {ton+tr} 0)
Vrst rst_s 0 {vdd_logic}
Rctl_pd pd_s pd 1k
Rctl_en en_s en_l 1k
Rctl_pdl pdl_s pd_l 1k
Rctl_rst rst_s rst_l 1k

* reference current through an NMOS mirror
Iref vddl nr 100n
XMR nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMM iref nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xbias vdda 0 vddl iref vbn1 vbp2 pd en_l tia_bias

* the OTA in reset is the load of vbn1
Vvcm vcm_s 0 pwl(0 0 {ton} 0 {ton+tr} {vdd/3})
Rvcm vcm_s inp 100k
Cvcm inp 0 8p

* p-well to deep n-well junction under each input, as its capacitance at VCM scaled by the
* kit's corner factor. The kit's pw2dn diode has a series resistance of 9e-10 Ohm, too small
* for ngspice to resolve its current at these areas, and the OTA operating point lands railed.
* inp carries three p-wells (two input units and the reset replica), inn two.
Xota vdda 0 inp inn oa vbn1 pd en_l pd_l rst_l pd tia_ota
Cwell_p inp vdda {213f*sw_func_pw_dnw_cj}
Cwell_n inn vdda {171f*sw_func_pw_dnw_cj}
Cdiode inn 0 10p
Rdiode inn 0 1G

* high-range feedback in reset, both force paths closed
* Switch resistances cover tia_fb at slow_cold (fb_switch).
Rforce_hi oa fh 2k
Rf_hi fh inn 1meg
Cf_hi fh inn 4p
Rforce_lo oa fl 400
Rf_lo fl inn 100k
Cf_lo fl inn 20p
Rsense fh sense 2k
Rsamp sense samp 2k
Csamp samp 0 2p

.control
set num_threads=1
save vbn1 vbp2
tran 10n 60u
meas tran vbn1_end find v(vbn1) at=60u
meas tran vbp2_end find v(vbp2) at=60u
let lo_n = 0.99*vbn1_end
let hi_p = 1.01*vbp2_end
meas tran tn when v(vbn1)=$&lo_n cross=last
meas tran tp when v(vbp2)=$&hi_p cross=last
let t_vbn1_us = (tn - 5u)*1e6
let t_vbp2_us = (tp - 5u)*1e6
echo "vbn1_v = $&vbn1_end"
echo "vbp2_v = $&vbp2_end"
echo "t_vbn1_us = $&t_vbn1_us"
echo "t_vbp2_us = $&t_vbp2_us"
.endc
.end
