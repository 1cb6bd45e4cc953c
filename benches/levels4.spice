* static logic levels of the four-channel front end, each through 1 kOhm
Vddl vddl 0 {vdd_logic}
Ven0 en0_drive 0 {en_level}
Ven1 en1_drive 0 {en_level}
Ven2 en2_drive 0 {en_level}
Ven3 en3_drive 0 {en3_level}
Ren0 en0_drive ana_en0 1k
Ren1 en1_drive ana_en1 1k
Ren2 en2_drive ana_en2 1k
Ren3 en3_drive ana_en3 1k
* fb_rst starts at rst_level and falls at t_release with a 10 ns edge. tia_alc sets its gate line
* only in reset and holds it after release, so a transient of an awake channel with a code starts
* in reset at the operating point and releases fb_rst at t_release.
Vrst rst_drive 0 pwl(0 {rst_level} {t_release} {rst_level} {t_release + 10n} 0)
Rrst rst_drive fb_rst 1k
Vrng rng_drive 0 {rng_level}
Rrng rng_drive rng_hi 1k
* hold as the sequencer leaves it: high while disabled, low once enabled
Vhold hold_drive 0 {vdd_logic - en_level}
Rhold hold_drive hold 1k

* every channel's DAC code, bit by bit from code
Vcode0_0 code0_0_s 0 {vdd_logic*(code - 2*floor(code/2))}
Vcode0_1 code0_1_s 0 {vdd_logic*(floor(code/2) - 2*floor(code/4))}
Vcode0_2 code0_2_s 0 {vdd_logic*(floor(code/4) - 2*floor(code/8))}
Vcode0_3 code0_3_s 0 {vdd_logic*(floor(code/8) - 2*floor(code/16))}
Vcode0_4 code0_4_s 0 {vdd_logic*(floor(code/16) - 2*floor(code/32))}
Vcode0_5 code0_5_s 0 {vdd_logic*(floor(code/32) - 2*floor(code/64))}
Vcode1_0 code1_0_s 0 {vdd_logic*(code - 2*floor(code/2))}
Vcode1_1 code1_1_s 0 {vdd_logic*(floor(code/2) - 2*floor(code/4))}
Vcode1_2 code1_2_s 0 {vdd_logic*(floor(code/4) - 2*floor(code/8))}
Vcode1_3 code1_3_s 0 {vdd_logic*(floor(code/8) - 2*floor(code/16))}
Vcode1_4 code1_4_s 0 {vdd_logic*(floor(code/16) - 2*floor(code/32))}
Vcode1_5 code1_5_s 0 {vdd_logic*(floor(code/32) - 2*floor(code/64))}
Vcode2_0 code2_0_s 0 {vdd_logic*(code - 2*floor(code/2))}
Vcode2_1 code2_1_s 0 {vdd_logic*(floor(code/2) - 2*floor(code/4))}
Vcode2_2 code2_2_s 0 {vdd_logic*(floor(code/4) - 2*floor(code/8))}
Vcode2_3 code2_3_s 0 {vdd_logic*(floor(code/8) - 2*floor(code/16))}
Vcode2_4 code2_4_s 0 {vdd_logic*(floor(code/16) - 2*floor(code/32))}
Vcode2_5 code2_5_s 0 {vdd_logic*(floor(code/32) - 2*floor(code/64))}
Vcode3_0 code3_0_s 0 {vdd_logic*(code - 2*floor(code/2))}
Vcode3_1 code3_1_s 0 {vdd_logic*(floor(code/2) - 2*floor(code/4))}
Vcode3_2 code3_2_s 0 {vdd_logic*(floor(code/4) - 2*floor(code/8))}
Vcode3_3 code3_3_s 0 {vdd_logic*(floor(code/8) - 2*floor(code/16))}
Vcode3_4 code3_4_s 0 {vdd_logic*(floor(code/16) - 2*floor(code/32))}
Vcode3_5 code3_5_s 0 {vdd_logic*(floor(code/32) - 2*floor(code/64))}
Rcode0_0 code0_0_s code0_0 1k
Rcode0_1 code0_1_s code0_1 1k
Rcode0_2 code0_2_s code0_2 1k
Rcode0_3 code0_3_s code0_3 1k
Rcode0_4 code0_4_s code0_4 1k
Rcode0_5 code0_5_s code0_5 1k
Rcode1_0 code1_0_s code1_0 1k
Rcode1_1 code1_1_s code1_1 1k
Rcode1_2 code1_2_s code1_2 1k
Rcode1_3 code1_3_s code1_3 1k
Rcode1_4 code1_4_s code1_4 1k
Rcode1_5 code1_5_s code1_5 1k
Rcode2_0 code2_0_s code2_0 1k
Rcode2_1 code2_1_s code2_1 1k
Rcode2_2 code2_2_s code2_2 1k
Rcode2_3 code2_3_s code2_3 1k
Rcode2_4 code2_4_s code2_4 1k
Rcode2_5 code2_5_s code2_5 1k
Rcode3_0 code3_0_s code3_0 1k
Rcode3_1 code3_1_s code3_1 1k
Rcode3_2 code3_2_s code3_2 1k
Rcode3_3 code3_3_s code3_3 1k
Rcode3_4 code3_4_s code3_4 1k
Rcode3_5 code3_5_s code3_5 1k
