* tia_vcm wake-up from power-down, supply currents and noise
.include $ROOT/build/netlist/tia_vcm.spice

.param tpd=20u cload_bulk=3p

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}

* control lines through 1 kOhm, 10 ns edges
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+10n} 0)
ven en_src 0 pwl(0 0 {tpd} 0 {tpd+10n} {vdd_logic})
r1 pd_src pd 1k
r2 en_src en_l 1k

xvcm vdda 0 vcm pd en_l tia_vcm

* OTA bulk load, p-well junction to VDDA and some gate
cbulk vcm vdda {cload_bulk}
cgate vcm 0 0.1p

* a second copy, always enabled, for .noise
vdda2 vdda2 0 dc {vdd} ac 1
xvcm2 vdda2 0 vcm2 0 vddl tia_vcm
cbulk2 vcm2 vdda2 {cload_bulk}
cgate2 vcm2 0 0.1p

.control
set num_threads=1
tran 5n 60u

meas tran vfinal find v(vcm) at=60u
let vnorm = v(vcm)/vfinal
meas tran t_cross when vnorm=0.995 cross=last
meas tran i_on avg i(vdda) from=50u to=60u
meas tran i_pd avg i(vdda) from=10u to=19.9u
meas tran v_pd find v(vcm) at=19.9u
meas tran vsupply find v(vdda) at=60u

let vcm_ratio = vfinal/vsupply
let t_settle_us = (t_cross - 20e-6)*1e6
let i_on_ua = -i_on*1e6
let i_pd_vdda_na = -i_pd*1e9
let v_pd_mv = v_pd*1e3
echo "vcm_v = $&vfinal"
echo "vcm_ratio = $&vcm_ratio"
echo "t_settle_us = $&t_settle_us"
echo "i_on_ua = $&i_on_ua"
echo "i_pd_vdda_na = $&i_pd_vdda_na"
echo "v_pd_mv = $&v_pd_mv"

noise v(vcm2) vdda2 lin 1 1k 1k
setplot noise1
let vn_1k_nv = onoise_spectrum*1e9
echo "vn_1k_nv = $&vn_1k_nv"

* A lin sweep has a point at exactly 25 kHz, where the signal band ends, and this block is small
* enough for 2500 points. The deck refuses a sweep that ends elsewhere.
noise v(vcm2) vdda2 lin 2500 10 25k
setplot previous
let band_start = frequency[0]
let band_end = frequency[length(frequency)-1]
if abs(band_start - 10) gt 1e-6 or abs(band_end - 25k) gt 1e-3
  echo "vcm_settle: the noise sweep runs from $&band_start to $&band_end Hz, not 10 Hz to 25 kHz"
  quit 1
end
setplot next
let vn_rms_uv = onoise_total*1e6
echo "vn_rms_uv = $&vn_rms_uv"
.endc
.end
