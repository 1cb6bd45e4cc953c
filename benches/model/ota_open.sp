* ota_open: tia_ota open loop into each range's feedback network and sampling load, for the model
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_fb.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them. The three
* copies together need many more than the default 100 iterations at sf_cold (1000 stopped
* being enough once the output ammeters were added), where gmin stepping otherwise fails and
* ngspice falls back to a transient op that leaves the servos unsettled.
.option gmin=1e-15 itl1=5000

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}

* enabled and out of reset, control lines through 1 kOhm
Vpd pd_s 0 0
Ven en_s 0 {vdd_logic}
Vpdl pdl_s 0 0
Vrst rst_s 0 0
Rctl_pd pd_s pd 1k
Rctl_en en_s en_l 1k
Rctl_pdl pdl_s pd_l 1k
Rctl_rst rst_s rst_l 1k

* reference current through an NMOS mirror, one leg for each copy
Iref vddl nr 200n
XMR1 nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMR2 nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMH iref_hi nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XML iref_lo nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMS iref_rs nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xbias_hi vdda 0 vddl iref_hi vbn1_hi vbp2_hi pd en_l tia_bias
Xbias_lo vdda 0 vddl iref_lo vbn1_lo vbp2_lo pd en_l tia_bias
Xbias_rs vdda 0 vddl iref_rs vbn1_rs vbp2_rs pd en_l tia_bias

* VCM through its divider's resistance
Vvcm vcm_s 0 {vdd/3}
Rvcm_hi vcm_s inp_hi 100k
Cvcm_hi inp_hi 0 8p
Rvcm_lo vcm_s inp_lo 100k
Cvcm_lo inp_lo 0 8p
Rvcm_rs vcm_s inp_rs 100k
Cvcm_rs inp_rs 0 8p

* range lines of tia_fb through 1 kOhm, as tia_ctrl drives them from VDDL
Von on_s 0 {vdd_logic}
Voff off_s 0 0
Rh1 on_s h_hi 1k
Rh2 off_s h_hib 1k
Rh3 off_s h_lo 1k
Rh4 on_s h_lob 1k
Rh5 off_s h_flo 1k
Rh6 on_s h_flob 1k
Rl1 off_s l_hi 1k
Rl2 on_s l_hib 1k
Rl3 on_s l_lo 1k
Rl4 off_s l_lob 1k
Rl5 on_s l_flo 1k
Rl6 off_s l_flob 1k
Rr1 on_s r_hi 1k
Rr2 off_s r_hib 1k
Rr3 off_s r_lo 1k
Rr4 on_s r_lob 1k
Rr5 on_s r_flo 1k
Rr6 off_s r_flob 1k

* high range: the feedback network, the photodiode at half-scale light and the sampling load
Xota_hi vdda 0 inp_hi inn_hi out_hi vbn1_hi pd en_l pd_l rst_l pd tia_ota
Vbranch_hi out_hi fbd_hi 0
Xfb_hi vdda 0 pd_hi sense_hi fbd_hi h_hi h_hib h_lo h_lob h_flo h_flob 0 tia_fb
XSsamp_hi sense_hi vddl samp_hi 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Csamp_hi samp_hi 0 2p
Cdiode_hi pd_hi 0 10p
Rdiode_hi pd_hi 0 1G
Iph_hi pd_hi 0 100n

* low range
Xota_lo vdda 0 inp_lo inn_lo out_lo vbn1_lo pd en_l pd_l rst_l pd tia_ota
Vbranch_lo out_lo fbd_lo 0
Xfb_lo vdda 0 pd_lo sense_lo fbd_lo l_hi l_hib l_lo l_lob l_flo l_flob 0 tia_fb
XSsamp_lo sense_lo vddl samp_lo 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Csamp_lo samp_lo 0 2p
Cdiode_lo pd_lo 0 10p
Rdiode_lo pd_lo 0 1G
Iph_lo pd_lo 0 1u

* test currents into each output for its impedance; the ammeters above split off what the
* feedback network takes
Iout_hi 0 out_hi dc 0 ac 0
Iout_lo 0 out_lo dc 0 ac 0

* high range in reset, both force paths closed: its operating point alone
Xota_rs vdda 0 inp_rs pd_rs out_rs vbn1_rs pd en_l pd_l rst_l pd tia_ota
Xfb_rs vdda 0 pd_rs sense_rs out_rs r_hi r_hib r_lo r_lob r_flo r_flob 0 tia_fb
XSsamp_rs sense_rs vddl samp_rs 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Csamp_rs samp_rs 0 2p
Cdiode_rs pd_rs 0 10p
Rdiode_rs pd_rs 0 1G
Iph_rs pd_rs 0 100n

* inn follows the photodiode node below a femtohertz, so the operating point is the closed
* loop's, and the test source drives inn alone above it. The low pass sits behind a buffer,
* so it does not load the photodiode node.
Ebuffer_hi buffer_hi 0 pd_hi 0 1
Rservo_hi buffer_hi lp_hi 1meg
Cservo_hi lp_hi 0 1e6
Eservo_hi ns_hi 0 lp_hi 0 1
Vtest_hi inn_hi ns_hi dc 0 ac 1
Ebuffer_lo buffer_lo 0 pd_lo 0 1
Rservo_lo buffer_lo lp_lo 1meg
Cservo_lo lp_lo 0 1e6
Eservo_lo ns_lo 0 lp_lo 0 1
Vtest_lo inn_lo ns_lo dc 0 ac 1

.control
set num_threads=1
save out_hi out_lo out_rs inp_hi inp_lo inp_rs inn_hi inn_lo pd_rs vtest_hi#branch vtest_lo#branch vbranch_hi#branch vbranch_lo#branch
op
let vos_hi_mv = (v(inn_hi) - v(inp_hi))*1e3
let vos_lo_mv = (v(inn_lo) - v(inp_lo))*1e3
let vos_reset_mv = (v(pd_rs) - v(inp_rs))*1e3
let out_hi_v = v(out_hi)
let out_lo_v = v(out_lo)
let out_reset_v = v(out_rs)
echo "vos_hi_mv = $&vos_hi_mv"
echo "vos_lo_mv = $&vos_lo_mv"
echo "vos_reset_mv = $&vos_reset_mv"
echo "out_hi_v = $&out_hi_v"
echo "out_lo_v = $&out_lo_v"
echo "out_reset_v = $&out_reset_v"
ac dec 20 0.1 100meg
wrdata ota_open.dat v(out_hi) v(out_lo) i(vtest_hi) i(vtest_lo)
let gain_hi = -1
let gain_lo = -1
meas ac gain_hi find vdb(out_hi) at=1
meas ac gain_lo find vdb(out_lo) at=1
echo "gain_hi_db = $&gain_hi"
echo "gain_lo_db = $&gain_lo"

* output impedance, inputs at AC ground
alter @vtest_hi[acmag]=0
alter @vtest_lo[acmag]=0
alter @iout_hi[acmag]=1
alter @iout_lo[acmag]=1
ac dec 20 0.1 100meg
wrdata ota_out.dat v(out_hi) v(out_lo) i(vbranch_hi) i(vbranch_lo)
.endc
.end
