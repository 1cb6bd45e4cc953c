* whole front end waking from power-down, sequencer RTL in d_cosim (built by rtl/build_cosim.sh)
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* clock 1 MHz, reset, EN asynchronous to the clock, RANGE; 1 kOhm sources with 10 ns edges
Vclk clk_s 0 pulse(0 {vdd_logic} 0.2u 10n 10n 490n 1u)
Vrst rst_s 0 pwl(0 0 1.5u 0 1.51u {vdd_logic})
Ven en_s 0 pwl(0 0 2.365u 0 2.375u {vdd_logic})
Vrange range_s 0 {range_level}
Rclk clk_s clk 1k
Rrst rst_s rst_n 1k
Ren en_s en 1k
Rrange range_s range_hi 1k
Cclk clk 0 10f
Crst rst_n 0 10f
Cen en 0 10f
Crange range_hi 0 10f

* N = 20 (010100) and M = 30 (011110) strapped to the logic rail
Rhi vddl hi 1k
Rlo lo 0 1k

* sequencer; d_cosim takes each vector MSB first
.model seq d_cosim simulation="$ROOT/build/cosim/tia_wake_seq_cosim.so" delay=0.5n
aseq [ dm5 dm4 dm3 dm2 dm1 dm0 dn5 dn4 dn3 dn2 dn1 dn0 drange den drst dclk ]
+    [ dhold dready drng dfbrst dana ] seq
ain [ clk rst_n en range_hi
+     lo hi lo hi lo lo
+     lo hi hi hi hi lo ]
+   [ dclk drst den drange
+     dn5 dn4 dn3 dn2 dn1 dn0
+     dm5 dm4 dm3 dm2 dm1 dm0 ] in_buffer
.model in_buffer adc_bridge in_low={0.35*vdd_logic} in_high={0.65*vdd_logic}
+ rise_delay=0.1n fall_delay=0.1n

* sequencer outputs at the logic rail, into the front end through 1 kOhm
aout [ dana dfbrst drng dready dhold ] [ ana_en_s fb_rst_s rng_hi_s ready hold_s ] out_driver
.model out_driver dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=5n t_fall=5n
Rana ana_en_s ana_en 1k
Rfb fb_rst_s fb_rst 1k
Rrng rng_hi_s rng_hi 1k
Rhold hold_s hold 1k
Cready ready 0 20f

* The sequencer's outputs come up a few ns into the run, so the operating point is taken with
* fb_rst and hold high, as they sit in power-down.
.ic v(fb_rst)={vdd_logic} v(hold)={vdd_logic}

xdut vdda 0 vddl in out iref ana_en fb_rst rng_hi hold dally_tia
xpd in 0 bench_photodiode
Iph in 0 pwl(0 {iph} 80u {iph} 80.01u {iph*1.5})
xref iref 0 bench_iref
xload out 0 vddl bench_sample

.csparam half_logic={vdd_logic/2}
