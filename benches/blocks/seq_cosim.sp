seq_cosim: wake sequencer RTL in d_cosim (Verilator), N = 24 and M = 38, then both 0, EN asynchronous to CLK

* sequencer, built by rtl/build_cosim.sh
* d_cosim takes each vector MSB first: din[15] (m5) leads and din[0] (clk) ends the list.
.model seq d_cosim simulation="$ROOT/build/cosim/tia_wake_seq_cosim.so" delay=0.5n
aseq [ dm5 dm4 dm3 dm2 dm1 dm0 dn5 dn4 dn3 dn2 dn1 dn0 drange den drst dclk ]
+    [ dhold dready drng dfbrst dana ] seq

* logic rail
vddl vddl 0 {vdd_logic}

* clock, reset, EN and RANGE through 1 kOhm with 10 ns edges
vclk clk_s 0 pulse(0 {vdd_logic} 0.2u 10n 10n 490n 1u)
vrst rst_s 0 pwl(0 0 1.5u 0 1.51u {vdd_logic})
ven en_s 0 pwl(0 0 2.365u 0 2.375u {vdd_logic} 130.365u {vdd_logic} 130.375u 0)
vrange range_s 0 pwl(0 0 70.365u 0 70.375u {vdd_logic})
rclk clk_s clk 1k
rrst rst_s rst_n 1k
ren en_s en 1k
rrange range_s range_hi 1k
cclk clk 0 10f
crst rst_n 0 10f
cen en 0 10f
crange range_hi 0 10f

* N = 24 (011000) and M = 38 (100110) for the first wake, the top of the datasheet's window.
* Their set bits drop at 69 us, after READY, so the restart after the range change runs with
* N = 0 and M = 0 on both floors.
vearly early_s 0 pwl(0 {vdd_logic} 69u {vdd_logic} 69.01u 0)
rearly early_s early 1k
rlo lo 0 1k
ain [ clk rst_n en range_hi
+     lo early early lo lo lo
+     early lo lo early early lo ]
+   [ dclk drst den drange
+     dn5 dn4 dn3 dn2 dn1 dn0
+     dm5 dm4 dm3 dm2 dm1 dm0 ] in_buffer
.model in_buffer adc_bridge in_low={0.35*vdd_logic} in_high={0.65*vdd_logic}
+ rise_delay=0.1n fall_delay=0.1n

* outputs back to analog at the logic rail
aout [ dana dfbrst drng dready dhold ] [ ana_en fb_rst rng_hi ready hold ] out_driver
.model out_driver dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=1n t_fall=1n
cana ana_en 0 20f
cfb fb_rst 0 20f
crng rng_hi 0 20f
cready ready 0 20f
chold hold 0 20f

.csparam half_logic={vdd_logic/2}

.control
set num_threads=1
save en range_hi ana_en fb_rst rng_hi ready hold
tran 2n 140u 0 5n
wrdata seq.dat v(en) v(ana_en) v(hold) v(fb_rst) v(ready) v(range_hi) v(rng_hi)

let half = half_logic
let n_cycles = 24
let m_cycles = 38
let n_floor = 20
let m_floor = 34
let hold_after_ana = 6
let period = 1u
let tolerance = 20n

* A failed meas keeps the old value, so every time is preset to -1 and checked after.
let t_en = -1
let t_ana = -1
let t_fb_fall = -1
let t_ready = -1
let t_range = -1
let t_rng = -1
let t_fb_restart = -1
let t_ready_drop = -1
let t_fb_fall2 = -1
let t_ready2 = -1
let t_en_off = -1
let t_ana_off = -1
let t_fb_off = -1
let t_ready_off = -1
let t_hold_fall = -1
let t_hold_rise = -1
let v_hold_off = -1

* wake
meas tran t_en when v(en)=half rise=1
meas tran t_ana when v(ana_en)=half rise=1
meas tran t_fb_fall when v(fb_rst)=half fall=1
meas tran t_ready when v(ready)=half rise=1

* output clamp: high in the off state, low a fixed count after ana_en, kept low through the
* range restart. The bridge starts the run at 0 for a few ns, so edges are looked for after EN.
meas tran v_hold_off find v(hold) at=2u
meas tran t_hold_fall when v(hold)=half fall=1 td=2.5u
meas tran t_hold_rise when v(hold)=half rise=1 td=2.5u

* range change while awake
meas tran t_range when v(range_hi)=half rise=1
meas tran t_rng when v(rng_hi)=half rise=1
meas tran t_fb_restart when v(fb_rst)=half rise=1 td=70u
meas tran t_ready_drop when v(ready)=half fall=1
meas tran t_fb_fall2 when v(fb_rst)=half fall=2
meas tran t_ready2 when v(ready)=half rise=2

* EN low
meas tran t_en_off when v(en)=half fall=1
meas tran t_ana_off when v(ana_en)=half fall=1
meas tran t_fb_off when v(fb_rst)=half rise=1 td=125u
meas tran t_ready_off when v(ready)=half fall=2

let missing = (t_en lt 0) + (t_ana lt 0) + (t_fb_fall lt 0) + (t_ready lt 0)
let missing = missing + (t_range lt 0) + (t_rng lt 0) + (t_fb_restart lt 0) + (t_ready_drop lt 0)
let missing = missing + (t_fb_fall2 lt 0) + (t_ready2 lt 0)
let missing = missing + (t_en_off lt 0) + (t_ana_off lt 0) + (t_fb_off lt 0) + (t_ready_off lt 0)
let missing = missing + (t_hold_fall lt 0) + (t_hold_rise lt 0) + (v_hold_off lt 0)

let t_ana_en_us = (t_ana - t_en) / 1u
let t_fb_rst_fall_us = (t_fb_fall - t_en) / 1u
let t_ready_us = (t_ready - t_en) / 1u
let reset_cycles = (t_fb_fall - t_ana) / period
let ready_cycles = (t_ready - t_fb_fall) / period
let floor_reset_cycles = (t_fb_fall2 - t_fb_restart) / period
let floor_ready_cycles = (t_ready2 - t_fb_fall2) / period
let hold_cycles = (t_hold_fall - t_ana) / period
let t_range_us = (t_rng - t_range) / 1u
let t_off_us = (t_ana_off - t_en_off) / 1u

* EN and RANGE pass two flops, so the first output edge comes 2 to 3 periods later.
let failures = missing
let failures = failures + (t_ana_en_us lt 2) + (t_ana_en_us gt 3.01)
let failures = failures + (abs(t_fb_fall - t_ana - n_cycles * period) gt tolerance)
let failures = failures + (abs(t_ready - t_fb_fall - m_cycles * period) gt tolerance)
let failures = failures + (t_range_us lt 2) + (t_range_us gt 3.01)
let failures = failures + (abs(t_rng - t_fb_restart) gt tolerance)
let failures = failures + (abs(t_ready_drop - t_fb_restart) gt tolerance)
let failures = failures + (abs(t_fb_fall2 - t_fb_restart - n_floor * period) gt tolerance)
let failures = failures + (abs(t_ready2 - t_fb_fall2 - m_floor * period) gt tolerance)
let failures = failures + (t_off_us lt 2) + (t_off_us gt 3.01)
let failures = failures + (abs(t_fb_off - t_ana_off) gt tolerance)
let failures = failures + (abs(t_ready_off - t_ana_off) gt tolerance)
let failures = failures + (v_hold_off lt half)
let failures = failures + (abs(t_hold_fall - t_ana - hold_after_ana * period) gt tolerance)
let failures = failures + (abs(t_hold_rise - t_ana_off) gt tolerance)

echo "t_ana_en_us = $&t_ana_en_us"
echo "t_fb_rst_fall_us = $&t_fb_rst_fall_us"
echo "t_ready_us = $&t_ready_us"
echo "reset_cycles = $&reset_cycles"
echo "ready_cycles = $&ready_cycles"
echo "t_range_us = $&t_range_us"
echo "floor_reset_cycles = $&floor_reset_cycles"
echo "floor_ready_cycles = $&floor_ready_cycles"
echo "hold_cycles = $&hold_cycles"
echo "t_off_us = $&t_off_us"
echo "missing_measures = $&missing"
echo "failures = $&failures"
.endc
.end
