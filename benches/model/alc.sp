* alc: tia_alc's transfer, its units' noise, and its gate line in reset, for the model
.include $ROOT/build/netlist/tia_ctrl.spice
.include $ROOT/build/netlist/tia_bias.spice
.include $ROOT/build/netlist/tia_alc.spice

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd_logic}

* enabled and in reset, where the gate line follows its reference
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

* the bench reference, here at the top so that it can be stepped
Iref 0 ref_gate dc 100n ac 1
XMdiode ref_gate ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMsink iref ref_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xbias vdda 0 vddl iref vbn1 vbp2 pd en_l tia_bias

* code bits from one swept value, each through 1 kOhm
Vcode code 0 30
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

* IN held at VCM; the DAC's current read as a voltage for .noise
Vin in 0 {vdd/3}
Hsense sense 0 Vin 1
xdut vdda 0 vddl in vbn1 en_l pd_l rst_l b0 b1 b2 b3 b4 b5 tia_alc

.control
set num_threads=1

* output current and gate line at code 30, and with the reference 1% higher
op
let current = i(vin)
let gate = v(xdut.gate)
set current = $&current
set gate = $&gate
alter iref dc = 101n
op
let gm_dac = (i(vin) - $current) / (v(xdut.gate) - $gate)
echo "i30_a = $current"
let gm_dac = abs(gm_dac)
echo "gm30_s = $&gm_dac"
alter iref dc = 100n

* noise of the DAC current, and of the gate line that the units turn into current
* each .noise leaves its spectrum in the plot before its totals
noise v(sense) iref dec 20 1 1e8
setplot previous
wrdata alc_noise.dat onoise_spectrum
noise v(xdut.gate) iref dec 20 1 1e8
setplot previous
wrdata alc_gate_noise.dat onoise_spectrum

* transfer over every code
dc vcode 0 63 1
wrdata alc_codes.dat i(vin)
.endc
.end
