* ota_reset: reset phase after power-down, V(inn) - V(inp) and load-gate settling
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them.
.option gmin=1e-15

.param iph=100n hi_on=1
.param ton=5u trel=40u tr=10n

* switch resistances cover tia_fb at slow_cold (fb_switch)
.param rtg=2k rtg_lo=400

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}

* enable at ton, release the reset at trel
* The sequencer holds fb_rst high in power-down, so rst_l starts high.
Vpd pd_s 0 pwl(0 {vdd} {ton} {vdd} {ton+tr} 0)
Ven en_s 0 pwl(0 0 {ton} 0 {ton+tr} {vdd_logic})
Vpdl pdl_s 0 pwl(0 {vdd_logic} {ton} {vdd_logic} {ton+tr} 0)
Vrst rst_s 0 pwl(0 {vdd_logic} {trel} {vdd_logic} {trel+tr} 0)
Rctl_pd pd_s pd 1k
Rctl_en en_s en_l 1k
Rctl_pdl pdl_s pd_l 1k
Rctl_rst rst_s rst_l 1k

* reference current through an NMOS mirror
Iref vddl nr 100n
XMR nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMM iref nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xbias vdda 0 vddl iref vbn1 vbp2 pd en_l tia_bias

* VCM stand-in, grounded in power-down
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

* photodiode with its photocurrent present from the start
Cdiode inn 0 10p
Rdiode inn 0 1G
Iph inn 0 {iph}

* both feedback networks with their force switches
* In the high range force_lo follows rst_l, so the low-range network is closed in reset.
Rforce_hi oa fh {hi_on > 0.5 ? rtg : 1e12}
Rf_hi fh inn 1meg
Cf_hi fh inn 4p
Rforce_lo oa fl r={hi_on > 0.5 ? (v(rst_l) > vdd_logic/2 ? rtg_lo : 1e12) : rtg_lo}
Rf_lo fl inn 100k
Cf_lo fl inn 20p

* sense switch of the selected range and sampling load
Rsense_hi fh sense {hi_on > 0.5 ? rtg : 1e12}
Rsense_lo fl sense {hi_on > 0.5 ? 1e12 : rtg}
Rsamp sense samp 2k
Csamp samp 0 2p

.control
set num_threads=1
save inn inp oa xota.cm

* high range, 100 nA
tran 10n 70u
let vdiff = v(inn) - v(inp)
meas tran dv_hi find vdiff at=20u
meas tran dv_hi_20 find vdiff at=25u
meas tran cm_hi_end find v(xota.cm) at=39u
let cm_band = cm_hi_end + 2m
meas tran tcm_hi when v(xota.cm)=$&cm_band cross=last to=39u
meas tran out_hi find v(oa) at=70u
let dv_hi_mv = dv_hi*1e3
let dv_hi_20_mv = dv_hi_20*1e3
let tcm_hi_us = (tcm_hi - 5u)*1e6
echo "dv_15us_hi_mv = $&dv_hi_mv"
echo "dv_20us_hi_mv = $&dv_hi_20_mv"
echo "cm_settle_hi_us = $&tcm_hi_us"
echo "out_after_release_hi_v = $&out_hi"

* low range, 1 uA
alterparam iph=1u
alterparam hi_on=0
reset
tran 10n 70u
let vdiff = v(inn) - v(inp)
meas tran dv_lo find vdiff at=20u
meas tran dv_lo_20 find vdiff at=25u
meas tran cm_lo_end find v(xota.cm) at=39u
let cm_band = cm_lo_end + 2m
meas tran tcm_lo when v(xota.cm)=$&cm_band cross=last to=39u
meas tran out_lo find v(oa) at=70u
let dv_lo_mv = dv_lo*1e3
let dv_lo_20_mv = dv_lo_20*1e3
let tcm_lo_us = (tcm_lo - 5u)*1e6
echo "dv_15us_lo_mv = $&dv_lo_mv"
echo "dv_20us_lo_mv = $&dv_lo_20_mv"
echo "cm_settle_lo_us = $&tcm_lo_us"
echo "out_after_release_lo_v = $&out_lo"
.endc
.end
