* ota_loop: loop gain of the OTA broken at its output (Tian), high range, low range and reset
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them.
.option gmin=1e-15

.param rst_on=0 hi_on=1 lo_on=0 iph=100n

* switch resistances cover tia_fb at slow_cold (fb_switch)
.param rtg=2k rtg_lo=400

* supplies and controls
VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}
Vpd pd_s 0 0
Ven en_s 0 {vdd_logic}
Vpdl pdl_s 0 0
Vrst rst_s 0 {rst_on*vdd_logic}
Rctl_pd pd_s pd 1k
Rctl_en en_s en_l 1k
Rctl_pdl pdl_s pd_l 1k
Rctl_rst rst_s rst_l 1k

* reference current through an NMOS mirror
Iref vddl nr 100n
XMR nr nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
XMM iref nr 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xbias vdda 0 vddl iref vbn1 vbp2 pd en_l tia_bias

* VCM from a divider-like source
Vvcm vcm_s 0 {vdd/3}
Rvcm vcm_s inp 100k
Cvcm inp 0 8p

* p-well to deep n-well junction under each input, as its capacitance at VCM scaled by the
* kit's corner factor. The kit's pw2dn diode has a series resistance of 9e-10 Ohm, too small
* for ngspice to resolve its current at these areas, and the OTA operating point lands railed.
* inp carries three p-wells (two input units and the reset replica), inn two.
Xota vdda 0 inp inn x vbn1 pd en_l pd_l rst_l pd tia_ota
Cwell_p inp vdda {213f*sw_func_pw_dnw_cj}
Cwell_n inn vdda {171f*sw_func_pw_dnw_cj}

* photodiode
Cdiode inn 0 10p
Rdiode inn 0 1G
Iph inn 0 {iph}

* loop break, x on the OTA side and y on the feedback side
Vprobe x y dc 0 ac 1
Iprobe 0 y dc 0 ac 0

* both feedback networks with their force switches, both closed in reset
Rforce_hi y fh {hi_on > 0.5 ? rtg : 1e12}
Rf_hi fh inn 1meg
Cf_hi fh inn 4p
Rforce_lo y fl {lo_on > 0.5 ? rtg_lo : 1e12}
Rf_lo fl inn 100k
Cf_lo fl inn 20p

* sense switch of the selected range and sampling load
Rsense_hi fh sense {hi_on > 0.5 ? rtg : 1e12}
Rsense_lo fl sense {hi_on > 0.5 ? 1e12 : rtg}
Rsamp sense samp 2k
Csamp samp 0 2p

.control
set num_threads=1
save y vprobe#branch

* Tian's injections, one file per configuration, each combined by tia/post_pm.py --tian

* high range
ac dec 40 1 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 100meg
let v1 = ac1.v(y)
let i1 = ac1.i(vprobe)
let v2 = v(y)
let i2 = i(vprobe)
wrdata loop_hi.dat v1 i1 v2 i2

* low range, 1 uA
alterparam hi_on=0
alterparam lo_on=1
alterparam iph=1u
reset
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 100meg
let v1 = ac3.v(y)
let i1 = ac3.i(vprobe)
let v2 = v(y)
let i2 = i(vprobe)
wrdata loop_lo.dat v1 i1 v2 i2

* reset in the high range, both force paths closed
alterparam hi_on=1
alterparam lo_on=1
alterparam iph=100n
alterparam rst_on=1
reset
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 100meg
let v1 = ac5.v(y)
let i1 = ac5.i(vprobe)
let v2 = v(y)
let i2 = i(vprobe)
wrdata loop_rst.dat v1 i1 v2 i2
.endc
.end
