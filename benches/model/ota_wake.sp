* ota_wake: tia_ota and tia_bias waking from power-down in the high range's reset loop, for the model
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_fb.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them.
.option gmin=1e-15

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}

* ana_en rises at 5 us and hold falls 6 us later, as tia_ctrl passes them on, through 1 kOhm
Vpd pd_s 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
Vpdl pdl_s 0 pwl(0 {vdd_logic} 5u {vdd_logic} 5.005u 0)
Ven en_s 0 pwl(0 0 5u 0 5.005u {vdd_logic})
Vhold hold_s 0 pwl(0 {vdd} 11u {vdd} 11.005u 0)
Vrst rst_s 0 {vdd_logic}
Rctl_pd pd_s pd 1k
Rctl_pdl pdl_s pd_l 1k
Rctl_en en_s en_l 1k
Rctl_hold hold_s hold 1k
Rctl_rst rst_s rst_l 1k

* reference current through an NMOS mirror
Iref vddl nr 100n
XMR nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMB iref nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xbias vdda 0 vddl iref vbn1 vbp2 pd en_l tia_bias

* VCM settled, through its divider's resistance
Vvcm vcm_s 0 {vdd/3}
Rvcm vcm_s inp 100k
Cvcm inp 0 8p

* reset loop of the high range: both force paths closed
Von on_s 0 {vdd_logic}
Voff off_s 0 0
Rr1 on_s r_hi 1k
Rr2 off_s r_hib 1k
Rr3 off_s r_lo 1k
Rr4 on_s r_lob 1k
Rr5 on_s r_flo 1k
Rr6 off_s r_flob 1k
Xota vdda 0 inp in out vbn1 pd en_l pd_l rst_l hold tia_ota
Xfb vdda 0 in sense out r_hi r_hib r_lo r_lob r_flo r_flob hold tia_fb
XSsamp sense vddl samp 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Csamp samp 0 2p
Cdiode in 0 10p
Rdiode in 0 1G
Iph in 0 100n

.control
set num_threads=1
save in inp out
tran 20n 60u 0 50n
wrdata ota_wake.dat v(in)-v(inp) v(out)
.endc
.end
