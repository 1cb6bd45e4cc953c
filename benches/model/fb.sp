* fb: tia_fb resistance and capacitance of each range, the reset path, and its noise
.include $ROOT/build/netlist/tia_fb.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
vcm vcm 0 {vdd/3}

* gate lines through 1 kOhm
von on_src 0 {vdd_logic}
voff off_src 0 0

* The amplifier is a high-gain VCVS so that the network alone sets the response.
* high range: hi on, lo and force_lo off
rh1 on_src h_hi 1k
rh2 off_src h_hib 1k
rh3 off_src h_lo 1k
rh4 on_src h_lob 1k
rh5 off_src h_flo 1k
rh6 on_src h_flob 1k
xh vdda 0 inh outh otah h_hi h_hib h_lo h_lob h_flo h_flob 0 tia_fb
cdh inh 0 10p
rdh inh 0 1g noisy=0
ih inh 0 dc 20n ac 1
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
rdl inl 0 1g noisy=0
il inl 0 dc 0.2u ac 1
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
rdr inr 0 1g noisy=0
ir inr 0 dc 20n ac 1
er otar 0 vcm inr 1e5
xsr outr vddl sr 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
csr sr 0 2p

* IN admittance of each range with the force node held: Rf, Cf and what IN carries to VSSA
xyh vdda 0 inyh outyh otayh h_hi h_hib h_lo h_lob h_flo h_flob 0 tia_fb
vyh inyh vcm dc 0 ac 1
vholdh otayh 0 {vdd/3 + 0.1}
xsyh outyh vddl syh 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
csyh syh 0 2p
xyl vdda 0 inyl outyl otayl l_hi l_hib l_lo l_lob l_flo l_flob 0 tia_fb
vyl inyl vcm dc 0 ac 1
vholdl otayl 0 {vdd/3 + 0.1}
xsyl outyl vddl syl 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
csyl syl 0 2p

.control
set num_threads=1
* input-referred noise of the network in each range, against the photocurrent source
noise v(outh) ih dec 10 10 100k
setplot noise1
wrdata fb_noise_hi.dat inoise_spectrum
noise v(outl) il dec 10 10 100k
setplot noise3
wrdata fb_noise_lo.dat inoise_spectrum

ac dec 50 100 10meg
wrdata fb_ac.dat v(outh) v(outl) v(outr)
wrdata fb_in.dat i(vyh) i(vyl)

.endc
.end
