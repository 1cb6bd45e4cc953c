* ota_open: open-loop gain of tia_ota into the low-range feedback network
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them.
.option gmin=1e-15

.param iph=1u rtg=2k rtg_lo=400

* supplies and controls, enabled and out of reset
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

* VCM
Vvcm vcm_s 0 {vdd/3}
Rvcm vcm_s inp 100k
Cvcm inp 0 8p

Xota vdda 0 inp inn out vbn1 pd en_l pd_l rst_l pd tia_ota

* low-range feedback, force and sense switches, photodiode and sampling load
Rforce_hi out fh 1e12
Rf_hi fh load 1meg
Cf_hi fh load 4p
Rforce_lo out fl {rtg_lo}
Rf_lo fl load 100k
Cf_lo fl load 20p
Rsense_hi fh sense 1e12
Rsense_lo fl sense {rtg}
Rsamp sense samp 2k
Csamp samp 0 2p
Cdiode load 0 10p
Rdiode load 0 1G
Iph load 0 {iph}

* inn follows the far end of the feedback network below a femtohertz, so the operating
* point is the closed loop's, and carries the test signal above it
Rservo load lp 1e12
Cservo lp 0 1
Eservo ns 0 lp 0 1
Vtest inn ns dc 0 ac 1

.control
set num_threads=1
save out
ac dec 20 0.1 100meg
meas ac gain_db find vdb(out) at=1
meas ac ugf_hz when vdb(out)=0
let ugf_khz = ugf_hz / 1e3
print gain_db ugf_khz
.endc
.end
