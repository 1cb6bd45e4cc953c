* vcm: tia_vcm released from power-down, its supply current and its noise
.include $ROOT/build/netlist/tia_vcm.spice

.param tpd=5u cload_bulk=3p

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* control lines through 1 kOhm, 10 ns edges
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+10n} 0)
ven en_src 0 pwl(0 0 {tpd} 0 {tpd+10n} {vdd_logic})
r1 pd_src pd 1k
r2 en_src en_l 1k

xvcm vdda 0 vcm pd en_l tia_vcm

* OTA bulk load: p-well junction to VDDA and some gate
cbulk vcm vdda {cload_bulk}
cgate vcm 0 0.1p

* an enabled copy for .noise
vdda2 vdda2 0 dc {vdd}
xvcm2 vdda2 0 vcm2 0 vddl tia_vcm
cbulk2 vcm2 vdda2 {cload_bulk}
cgate2 vcm2 0 0.1p
inull vcm2 0 dc 0 ac 1

.control
set num_threads=1
* output noise density of VCM, as a voltage
noise v(vcm2) inull dec 10 10 100k
setplot noise1
wrdata vcm_noise.dat onoise_spectrum

save vcm vdda#branch
tran 5n 45u
wrdata vcm_tran.dat v(vcm)
meas tran i_on avg vdda#branch from=40u to=45u
meas tran i_pd avg vdda#branch from=2u to=4.9u
let vcm_on_ua = -i_on*1e6
let vcm_pd_na = -i_pd*1e9
echo "vcm_on_ua = $&vcm_on_ua"
echo "vcm_pd_na = $&vcm_pd_na"

.endc
.end
