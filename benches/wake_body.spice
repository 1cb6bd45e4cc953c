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

* N and M strapped bit by bit from n_strap and m_strap, each bit at the logic rail or ground through 1 kOhm
Vn5 n5_s 0 {vdd_logic*(floor(n_strap/32) - 2*floor(n_strap/64))}
Vn4 n4_s 0 {vdd_logic*(floor(n_strap/16) - 2*floor(n_strap/32))}
Vn3 n3_s 0 {vdd_logic*(floor(n_strap/8) - 2*floor(n_strap/16))}
Vn2 n2_s 0 {vdd_logic*(floor(n_strap/4) - 2*floor(n_strap/8))}
Vn1 n1_s 0 {vdd_logic*(floor(n_strap/2) - 2*floor(n_strap/4))}
Vn0 n0_s 0 {vdd_logic*(n_strap - 2*floor(n_strap/2))}
Vm5 m5_s 0 {vdd_logic*(floor(m_strap/32) - 2*floor(m_strap/64))}
Vm4 m4_s 0 {vdd_logic*(floor(m_strap/16) - 2*floor(m_strap/32))}
Vm3 m3_s 0 {vdd_logic*(floor(m_strap/8) - 2*floor(m_strap/16))}
Vm2 m2_s 0 {vdd_logic*(floor(m_strap/4) - 2*floor(m_strap/8))}
Vm1 m1_s 0 {vdd_logic*(floor(m_strap/2) - 2*floor(m_strap/4))}
Vm0 m0_s 0 {vdd_logic*(m_strap - 2*floor(m_strap/2))}
Rn5 n5_s n5 1k
Rn4 n4_s n4 1k
Rn3 n3_s n3 1k
Rn2 n2_s n2 1k
Rn1 n1_s n1 1k
Rn0 n0_s n0 1k
Rm5 m5_s m5 1k
Rm4 m4_s m4 1k
Rm3 m3_s m3 1k
Rm2 m2_s m2 1k
Rm1 m1_s m1 1k
Rm0 m0_s m0 1k

* sequencer; d_cosim takes each vector MSB first
.model seq d_cosim simulation="$ROOT/build/cosim/tia_wake_seq_cosim.so" delay=0.5n
aseq [ dm5 dm4 dm3 dm2 dm1 dm0 dn5 dn4 dn3 dn2 dn1 dn0 drange den drst dclk ]
+    [ dhold dready drng dfbrst dana ] seq
ain [ clk rst_n en range_hi
+     n5 n4 n3 n2 n1 n0
+     m5 m4 m3 m2 m1 m0 ]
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
