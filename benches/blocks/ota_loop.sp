* ota_loop: loop gain of the OTA broken at its output (Tian), high range, low range and reset
.include $ROOT/build/netlist/tia_ota.spice
.include $ROOT/build/netlist/tia_bias.spice

* The pseudo-resistor nodes sit near 100 GOhm, so the default gmin would set them.
.option gmin=1e-15

.param rst_on=0 iph=100n
.param rf=1meg cf=4p rtg=3k rrst=30k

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

* The pw2dn subcircuit takes area in m2 and perimeter in m, not um. inp carries
* three p-wells (two input units and the reset replica), inn two.
* OTA with the p-well diodes of its inputs
Xota vdda 0 inp inn oa vbn1 pd en_l pd_l rst_l tia_ota
Xdwp inp vdda sky130_fd_pr__model__parasitic__diode_pw2dn area=500e-12 perim=160e-6
Xdwn inn vdda sky130_fd_pr__model__parasitic__diode_pw2dn area=400e-12 perim=130e-6

* photodiode
Cdiode inn 0 10p
Rdiode inn 0 1G
Iph inn 0 {iph}

* loop break
Vprobe ob oa dc 0 ac 1
Iinj 0 oa dc 0 ac 0

* feedback network, range TGs, reset TG and sampling load
Rforce ob fh {rtg}
Rf fh inn {rf}
Cf fh inn {cf}
Rsense fh sense {rtg}
Rsamp sense samp 2k
Csamp samp 0 2p
Rreset ob inn {rst_on > 0.5 ? rrst : 1e12}

.control
set num_threads=1
save oa ob vprobe#branch

* Above about 20 MHz the probe sees only capacitive feedthrough, so the
* search for a second crossing stops there.

* high range
ac dec 40 1 100meg
let tv = -v(oa)/v(ob)
alter @Vprobe[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 1 100meg
let ti = (1 + vprobe#branch)/vprobe#branch
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_hi find tdb at=1
meas ac ugf_hi when tdb=0 fall=1
meas ac ph_hi find tph at=ugf_hi
let fstart = 3*ugf_hi
meas ac peak_hi max tdb from=$&fstart to=20e6
let pm_hi = 180 + ph_hi
let ugf_hi_k = ugf_hi/1e3
echo "a0_hi_db = $&a0_hi"
echo "ugf_hi_khz = $&ugf_hi_k"
echo "pm_hi_deg = $&pm_hi"
echo "hf_peak_hi_db = $&peak_hi"

* low range
alterparam rf=100k
alterparam cf=10p
reset
alter @Vprobe[acmag] = 1
alter @Iinj[acmag] = 0
ac dec 40 1 100meg
let tv = -v(oa)/v(ob)
alter @Vprobe[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 1 100meg
let ti = (1 + vprobe#branch)/vprobe#branch
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_lo find tdb at=1
meas ac ugf_lo when tdb=0 fall=1
meas ac ph_lo find tph at=ugf_lo
let fstart = 3*ugf_lo
meas ac peak_lo max tdb from=$&fstart to=20e6
let pm_lo = 180 + ph_lo
let ugf_lo_k = ugf_lo/1e3
echo "a0_lo_db = $&a0_lo"
echo "ugf_lo_khz = $&ugf_lo_k"
echo "pm_lo_deg = $&pm_lo"
echo "hf_peak_lo_db = $&peak_lo"

* reset phase, high range
alterparam rf=1meg
alterparam cf=4p
alterparam rst_on=1
reset
alter @Vprobe[acmag] = 1
alter @Iinj[acmag] = 0
ac dec 40 1 100meg
let tv = -v(oa)/v(ob)
alter @Vprobe[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 1 100meg
let ti = (1 + vprobe#branch)/vprobe#branch
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_rst find tdb at=1
meas ac ugf_rst when tdb=0 fall=1
meas ac ph_rst find tph at=ugf_rst
let fstart = 3*ugf_rst
meas ac peak_rst max tdb from=$&fstart to=20e6
let pm_rst = 180 + ph_rst
let ugf_rst_k = ugf_rst/1e3
echo "a0_rst_db = $&a0_rst"
echo "ugf_rst_khz = $&ugf_rst_k"
echo "pm_rst_deg = $&pm_rst"
echo "hf_peak_rst_db = $&peak_rst"
.endc
.end
