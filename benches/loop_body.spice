* loop broken at the OTA output for Tian's probe: x is the OTA side, y the feedback side
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}
Ven en_drive 0 {vdd_logic}
Ren en_drive ana_en 1k
Vrst rst_drive 0 {rst_level}
Rrst rst_drive fb_rst 1k
Vrng rng_drive 0 {rng_level}
Rrng rng_drive rng_hi 1k
Vhold hold_drive 0 0
Rhold hold_drive hold 1k

xdut vdda vdda vdda vdda vdda 0 vddl in out iref ana_en fb_rst rng_hi hold x y dally_tia_core
Vprobe x y dc 0 ac 1
Iprobe 0 y dc 0 ac 0
xpd in 0 bench_photodiode
Iph in 0 {iph}
xref iref 0 bench_iref
xload out 0 vddl bench_sample
