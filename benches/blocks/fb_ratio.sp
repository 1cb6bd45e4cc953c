* tia_fb transimpedance in each range and in reset, and bandwidth of each range
.include $ROOT/build/netlist/tia_fb.spice

.param vcm_level={vdd/3}
.param ih1=20n il1=0.2u

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
vcm vcm 0 {vcm_level}

* gate lines through 1 kOhm
von on_src 0 {vdd_logic}
voff off_src 0 0

* high range: hi on, lo and force_lo off
rh1 on_src h_hi 1k
rh2 off_src h_hib 1k
rh3 off_src h_lo 1k
rh4 on_src h_lob 1k
rh5 off_src h_flo 1k
rh6 on_src h_flob 1k
xh vdda 0 inh outh otah h_hi h_hib h_lo h_lob h_flo h_flob 0 tia_fb
cdh inh 0 10p
rdh inh 0 1g
ih inh 0 dc {ih1} ac 1
eh otah 0 vcm inh 1e5
xsh outh vddl sh 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
csh sh 0 2p

* low range: lo and force_lo on, hi off
rl1 off_src l_hi 1k
rl2 on_src l_hib 1k
rl3 on_src l_lo 1k
rl4 off_src l_lob 1k
rl5 on_src l_flo 1k
rl6 off_src l_flob 1k
xl vdda 0 inl outl otal l_hi l_hib l_lo l_lob l_flo l_flob 0 tia_fb
cdl inl 0 10p
rdl inl 0 1g
il inl 0 dc {il1} ac 1
el otal 0 vcm inl 1e5
xsl outl vddl sl 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
csl sl 0 2p

* reset in the high range: both force paths closed, high sense path
rr1 on_src r_hi 1k
rr2 off_src r_hib 1k
rr3 off_src r_lo 1k
rr4 on_src r_lob 1k
rr5 on_src r_flo 1k
rr6 off_src r_flob 1k
xr vdda 0 inr outr otar r_hi r_hib r_lo r_lob r_flo r_flob 0 tia_fb
cdr inr 0 10p
rdr inr 0 1g
ir inr 0 dc {ih1}
er otar 0 vcm inr 1e5
xsr outr vddl sr 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
csr sr 0 2p

.control
set num_threads=1
op
let vh1 = v(outh)
let vl1 = v(outl)
let vr1 = v(outr)
let vin_err_mv = 1000*(v(inh) - v(vcm))
alter ih dc = 150e-9
alter il dc = 1.5e-6
alter ir dc = 150e-9
op
let vh2 = v(outh)
let vl2 = v(outl)
let vr2 = v(outr)
let rt_hi_mohm = (vh2 - op1.vh1)/130e-9/1e6
let rt_lo_kohm = (vl2 - op1.vl1)/1.3e-6/1e3
let rt_rst_kohm = (vr2 - op1.vr1)/130e-9/1e3
let gain_ratio = rt_hi_mohm*1000/rt_lo_kohm
let out_hi_max = vh2
let out_lo_max = vl2
echo "rt_hi_mohm = $&rt_hi_mohm"
echo "rt_lo_kohm = $&rt_lo_kohm"
echo "rt_rst_kohm = $&rt_rst_kohm"
echo "gain_ratio = $&gain_ratio"
echo "out_hi_max = $&out_hi_max"
echo "out_lo_max = $&out_lo_max"
echo "vin_err_mv = $&op1.vin_err_mv"

* A failed meas keeps its old value, so both bandwidths start at -1.
ac dec 50 100 10meg
let bw_hz_hi = -1
let bw_hz_lo = -1
let rel_hi = db(v(outh)) - db(v(outh)[0])
let rel_lo = db(v(outl)) - db(v(outl)[0])
meas ac bw_hz_hi when rel_hi=-3 fall=1
meas ac bw_hz_lo when rel_lo=-3 fall=1
if bw_hz_hi > 0
  let bw_hi_khz = bw_hz_hi/1e3
  echo "bw_hi_khz = $&bw_hi_khz"
else
  echo "fb_ratio: high-range bandwidth measure failed"
end
if bw_hz_lo > 0
  let bw_lo_khz = bw_hz_lo/1e3
  echo "bw_lo_khz = $&bw_lo_khz"
else
  echo "fb_ratio: low-range bandwidth measure failed"
end
.endc
.end
