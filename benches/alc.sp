* alc: tia_alc code sweep 0 to 63 in reset, IN held at VDDA/3 by a source that reads the current
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_alc.spice
.include $ROOT/benches/fixture.spice

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}

* enabled and in reset
Ven en_drive 0 {vdd_logic}
Ren en_drive ana_en 1k
Vrst rst_drive 0 {vdd_logic}
Rrst rst_drive fb_rst 1k
Vrng rng_drive 0 0
Rrng rng_drive rng_hi 1k
Vhold hold_drive 0 0
Rhold hold_drive hold 1k
xctrl vdda 0 vddl ana_en fb_rst rng_hi hold pd en_l pd_l rst_l hold_l hi hi_b lo lo_b force_lo force_lo_b
+ hold_a tia_ctrl
xref iref 0 bench_iref
xbias vdda 0 vddl iref vbn1 vbp2 pd en_l tia_bias

* code bits from one swept value, each through 1 kOhm, so the sweep steps all six at once
Vcode code 0 0
Bb0 bd0 0 v = {vdd_logic} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bb1 bd1 0 v = {vdd_logic} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bb2 bd2 0 v = {vdd_logic} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bb3 bd3 0 v = {vdd_logic} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bb4 bd4 0 v = {vdd_logic} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bb5 bd5 0 v = {vdd_logic} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Rb0 bd0 b0 1k
Rb1 bd1 b1 1k
Rb2 bd2 b2 1k
Rb3 bd3 b3 1k
Rb4 bd4 b4 1k
Rb5 bd5 b5 1k

Vin in 0 {vdd/3}
xdut vdda 0 vddl in vbn1 en_l pd_l rst_l b0 b1 b2 b3 b4 b5 tia_alc

.control
set num_threads=1
save i(vin)
dc vcode 0 63 1
let idac = i(vin)
let n = length(idac)
if n <> 64
  echo "alc: the sweep stopped after $&n of 64 codes" > /dev/stderr
  quit 1
end
let codes = vector(64)
let lsb = (idac[63] - idac[0]) / 63
if lsb <= 0
  echo "alc: no current at code 63" > /dev/stderr
  quit 1
end
let step = idac[1,63] - idac[0,62]
let dnl = step / lsb - 1
let inl = (idac - idac[0]) / lsb - codes
let fs_ua = idac[63] * 1e6
let fs_err_pct = (idac[63] / 2.1e-6 - 1) * 100
let dnl_lsb = vecmax(abs(dnl))
let min_step_lsb = vecmin(step) / lsb
let inl_lsb = vecmax(abs(inl))
let i0_na = idac[0] * 1e9
echo "fs_ua = $&fs_ua"
echo "fs_err_pct = $&fs_err_pct"
echo "dnl_lsb = $&dnl_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "inl_lsb = $&inl_lsb"
echo "i0_na = $&i0_na"
.endc
.end
