* ota_noise: input-referred voltage noise of tia_ota with tia_bias, high range closed loop
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them.
.option gmin=1e-15

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
Vpd pd_s 0 0
Ven en_s 0 {vdd_logic}
Vpdl pdl_s 0 0
Vrst rst_s 0 0
Rctl_pd pd_s pd 1k
Rctl_en en_s en_l 1k
Rctl_pdl pdl_s pd_l 1k
Rctl_rst rst_s rst_l 1k

* reference current through an NMOS mirror
Iref vddl nr 100n
XMR nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMM iref nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xbias vdda 0 vddl iref vbn1 vbp2 pd en_l tia_bias

* passives and the reference mirror made noiseless, so only the OTA and its bias count
Vvcm vcm_s 0 {vdd/3}
Rvcm vcm_s inp 100k noisy=0
Cvcm inp 0 8p

* Vn in series with the inverting input is the noise reference
Xota vdda 0 inp inn_ota oa vbn1 pd en_l pd_l rst_l pd tia_ota
Vn inn inn_ota dc 0 ac 1

Cdiode inn 0 10p
Rdiode inn 0 1G noisy=0
Iph inn 0 100n

Rforce oa fh 3k noisy=0
Rf fh inn 1meg noisy=0
Cf fh inn 4p
Rsense fh sense 3k noisy=0
Rsamp sense samp 2k noisy=0
Csamp samp 0 2p

.control
set num_threads=1
* default matrix solver: KLU breaks .noise
noise v(oa) Vn dec 10 10 1meg
setplot noise1
wrdata ota_noise.dat inoise_spectrum
.endc
.end
