* tia_fb transimpedance in each range and high-range bandwidth
.include $ROOT/build/netlist/tia_fb.spice

.param vcm_level={vdd/3}
.param ih1=20n il1=0.2u

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
vcm vcm 0 {vcm_level}

* range lines through 1 kOhm
vhi_on hi_on 0 {vdd_logic}
vhi_off hi_off 0 0
rh1 hi_on h_hi 1k
rh2 hi_off h_hib 1k
rh3 hi_off h_lo 1k
rh4 hi_on h_lob 1k
rl1 hi_off l_hi 1k
rl2 hi_on l_hib 1k
rl3 hi_on l_lo 1k
rl4 hi_off l_lob 1k
rr1 hi_off rst 1k
vrstb rst_b_src 0 {vdd}
rr2 rst_b_src rst_b 1k

* high range: photodiode, ideal amplifier, sampler
xh vdda 0 vddl inh outh otah h_hi h_hib h_lo h_lob rst rst_b tia_fb
cdh inh 0 10p
rdh inh 0 1g
ih inh 0 dc {ih1} ac 1
eh otah 0 vcm inh 1e5
xsh outh vddl sh 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
csh sh 0 2p

* low range
xl vdda 0 vddl inl outl otal l_hi l_hib l_lo l_lob rst rst_b tia_fb
cdl inl 0 10p
rdl inl 0 1g
il inl 0 dc {il1}
el otal 0 vcm inl 1e5
xsl outl vddl sl 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
csl sl 0 2p

.control
set num_threads=1
op
let vh1 = v(outh)
let vl1 = v(outl)
let vin_err_mv = 1000*(v(inh) - v(vcm))
alter ih dc = 150e-9
alter il dc = 1.5e-6
op
let vh2 = v(outh)
let vl2 = v(outl)
let rt_hi_mohm = (vh2 - op1.vh1)/130e-9/1e6
let rt_lo_kohm = (vl2 - op1.vl1)/1.3e-6/1e3
let gain_ratio = rt_hi_mohm*1000/rt_lo_kohm
let out_hi_max = vh2
let out_lo_max = vl2
echo "rt_hi_mohm = $&rt_hi_mohm"
echo "rt_lo_kohm = $&rt_lo_kohm"
echo "gain_ratio = $&gain_ratio"
echo "out_hi_max = $&out_hi_max"
echo "out_lo_max = $&out_lo_max"
echo "vin_err_mv = $&op1.vin_err_mv"

ac dec 50 100 10meg
let zdb = db(v(outh))
let zdb0 = zdb[0]
let zrel = zdb - zdb0
meas ac bw_hz when zrel=-3 fall=1
if bw_hz > 0
  let bw_khz = bw_hz/1e3
  echo "bw_hi_khz = $&bw_khz"
else
  echo "fb_ratio: bandwidth measure failed"
end
.endc
.end
