* bias: tia_bias released from power-down into the OTA in reset, vbn1 settling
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
Xota vdda 0 inp inn oa vbn1 pd en_l pd_l rst_l pd tia_ota
Cdiode inn 0 10p
Rdiode inn 0 1G

* high-range feedback in reset, both force paths closed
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
save vbn1
tran 10n 45u
wrdata bias_tran.dat v(vbn1)
.endc
.end
