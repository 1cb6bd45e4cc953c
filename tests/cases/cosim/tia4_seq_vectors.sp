tia4_seq_vectors: every bit of the d_cosim vectors of tia4_seq, read back after one wake

* $ROOT is replaced by the project's root before the run.
* d_cosim takes each vector MSB first: din[43] (alc3[5]) leads and din[0] (clk) ends the list.
.model seq4 d_cosim simulation="$ROOT/build/cosim/tia4_seq_cosim.so" delay=0.5n
aseq [ da3_5 da3_4 da3_3 da3_2 da3_1 da3_0 da2_5 da2_4 da2_3 da2_2 da2_1 da2_0
+      da1_5 da1_4 da1_3 da1_2 da1_1 da1_0 da0_5 da0_4 da0_3 da0_2 da0_1 da0_0
+      dch3 dch2 dch1 dch0 dm5 dm4 dm3 dm2 dm1 dm0 dn5 dn4 dn3 dn2 dn1 dn0
+      drange den drst dclk ]
+    [ dc3_5 dc3_4 dc3_3 dc3_2 dc3_1 dc3_0 dc2_5 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0
+      dc1_5 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0 dc0_5 dc0_4 dc0_3 dc0_2 dc0_1 dc0_0
+      dana3 dana2 dana1 dana0 dhold drng dfb dready ] seq4

* logic rail
vddl vddl 0 1.8

* clock, reset and EN through 1 kOhm with 10 ns edges
vclk clk_s 0 pulse(0 1.8 0.2u 10n 10n 490n 1u)
vrst rst_s 0 pwl(0 0 1.5u 0 1.51u 1.8)
ven en_s 0 pwl(0 0 2.365u 0 2.375u 1.8)
rclk clk_s clk 1k
rrst rst_s rst_n 1k
ren en_s en 1k
cclk clk 0 10f
crst rst_n 0 10f
cen en 0 10f

* static inputs: RANGE high, N = M = 0, channels 0 and 3 on, codes 3, 12, 48 and 37, so that
* every code bit and enable is set in one place and clear in another
rhi vddl hi 1k
rlo lo 0 1k
ain [ clk rst_n en hi
+     lo lo lo lo lo lo  lo lo lo lo lo lo
+     hi lo lo hi
+     hi hi lo lo lo lo  lo lo hi hi lo lo  lo lo lo lo hi hi  hi lo hi lo lo hi ]
+   [ dclk drst den drange
+     dn0 dn1 dn2 dn3 dn4 dn5  dm0 dm1 dm2 dm3 dm4 dm5
+     dch0 dch1 dch2 dch3
+     da0_0 da0_1 da0_2 da0_3 da0_4 da0_5  da1_0 da1_1 da1_2 da1_3 da1_4 da1_5
+     da2_0 da2_1 da2_2 da2_3 da2_4 da2_5  da3_0 da3_1 da3_2 da3_3 da3_4 da3_5 ] in_buffer
.model in_buffer adc_bridge in_low=0.63 in_high=1.17 rise_delay=0.1n fall_delay=0.1n

* outputs back to analog at the logic rail
aout [ dready dfb drng dhold dana0 dana1 dana2 dana3
+      dc0_0 dc0_1 dc0_2 dc0_3 dc0_4 dc0_5  dc1_0 dc1_1 dc1_2 dc1_3 dc1_4 dc1_5
+      dc2_0 dc2_1 dc2_2 dc2_3 dc2_4 dc2_5  dc3_0 dc3_1 dc3_2 dc3_3 dc3_4 dc3_5 ]
+    [ ready fb_rst rng_hi hold ana0 ana1 ana2 ana3
+      c0_0 c0_1 c0_2 c0_3 c0_4 c0_5  c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
+      c2_0 c2_1 c2_2 c2_3 c2_4 c2_5  c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 ] out_driver
.model out_driver dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n

.control
set num_threads=1
tran 10n 70u

* After READY (EN, then four edges to ana_en, 20 reset and 34 settle cycles) every output is
* static, so each bit is read once and compared with the inputs.
let wrong_bits = 0
let missing = 0
foreach node ready rng_hi ana0 ana3 c0_0 c0_1 c1_2 c1_3 c2_4 c2_5 c3_0 c3_2 c3_5
  let level = -1
  meas tran level find v($node) at=65u
  if level < 0
    let missing = missing + 1
  end
  if level < 1.17
    let wrong_bits = wrong_bits + 1
  end
end
foreach node fb_rst hold ana1 ana2 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c3_1 c3_3 c3_4
  let level = -1
  meas tran level find v($node) at=65u
  if level < 0
    let missing = missing + 1
  end
  if level > 0.63
    let wrong_bits = wrong_bits + 1
  end
end

* the wake itself: fb_rst high at 20 us and released before 40 us
let fb_early = -1
let fb_fall = -1
meas tran fb_early find v(fb_rst) at=20u
meas tran fb_fall when v(fb_rst)=0.9 fall=1
let missing = missing + (fb_early lt 0) + (fb_fall lt 0)
let wrong_bits = wrong_bits + (fb_early lt 1.17) + (fb_fall gt 40u)

echo "missing_measures = $&missing"
echo "wrong_bits = $&wrong_bits"
.endc
.end
