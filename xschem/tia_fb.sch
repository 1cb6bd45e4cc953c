v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -400 -1120 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} -400 -1080 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -400 -1040 0 0 {name=p_ota_out lab=ota_out}
C {devices/ipin.sym} -400 -1000 0 0 {name=p_hi lab=hi}
C {devices/ipin.sym} -400 -960 0 0 {name=p_hi_b lab=hi_b}
C {devices/ipin.sym} -400 -920 0 0 {name=p_lo lab=lo}
C {devices/ipin.sym} -400 -880 0 0 {name=p_lo_b lab=lo_b}
C {devices/ipin.sym} -400 -840 0 0 {name=p_force_lo lab=force_lo}
C {devices/ipin.sym} -400 -800 0 0 {name=p_force_lo_b lab=force_lo_b}
C {devices/ipin.sym} -400 -760 0 0 {name=p_hold_a lab=hold_a}
T {Rf array of 50 kOhm units (W=1.41 L=216), 20 in series for 1 MOhm and 2 for 100 kOhm} -200 -1300 0 0 0.2 0.2 {}
T {draw order D H H H H H H H H H H L L H H H H H H H H H H D for a common centroid} -200 -1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -1100 0 0 {name=Rdum1
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 -1130 0 0 {name=l1 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -200 -1070 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -220 -1100 0 0 {name=l3 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} -100 -1100 0 0 {name=Rhi1
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 -1130 0 0 {name=l4 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -100 -1070 0 0 {name=l5 sig_type=std_logic lab=rh1}
C {devices/lab_pin.sym} -120 -1100 0 0 {name=l6 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 -1100 0 0 {name=Rhi2
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -1130 0 0 {name=l7 sig_type=std_logic lab=rh1}
C {devices/lab_pin.sym} 0 -1070 0 0 {name=l8 sig_type=std_logic lab=rh2}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l9 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 100 -1100 0 0 {name=Rhi3
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -1130 0 0 {name=l10 sig_type=std_logic lab=rh2}
C {devices/lab_pin.sym} 100 -1070 0 0 {name=l11 sig_type=std_logic lab=rh3}
C {devices/lab_pin.sym} 80 -1100 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 -1100 0 0 {name=Rhi4
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -1130 0 0 {name=l13 sig_type=std_logic lab=rh3}
C {devices/lab_pin.sym} 200 -1070 0 0 {name=l14 sig_type=std_logic lab=rh4}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 300 -1100 0 0 {name=Rhi5
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -1130 0 0 {name=l16 sig_type=std_logic lab=rh4}
C {devices/lab_pin.sym} 300 -1070 0 0 {name=l17 sig_type=std_logic lab=rh5}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l18 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 -1100 0 0 {name=Rhi6
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -1130 0 0 {name=l19 sig_type=std_logic lab=rh5}
C {devices/lab_pin.sym} 400 -1070 0 0 {name=l20 sig_type=std_logic lab=rh6}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l21 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 -1100 0 0 {name=Rhi7
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -1130 0 0 {name=l22 sig_type=std_logic lab=rh6}
C {devices/lab_pin.sym} 500 -1070 0 0 {name=l23 sig_type=std_logic lab=rh7}
C {devices/lab_pin.sym} 480 -1100 0 0 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 -1100 0 0 {name=Rhi8
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -1130 0 0 {name=l25 sig_type=std_logic lab=rh7}
C {devices/lab_pin.sym} 600 -1070 0 0 {name=l26 sig_type=std_logic lab=rh8}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 700 -1100 0 0 {name=Rhi9
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -1130 0 0 {name=l28 sig_type=std_logic lab=rh8}
C {devices/lab_pin.sym} 700 -1070 0 0 {name=l29 sig_type=std_logic lab=rh9}
C {devices/lab_pin.sym} 680 -1100 0 0 {name=l30 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 -1100 0 0 {name=Rhi10
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -1130 0 0 {name=l31 sig_type=std_logic lab=rh9}
C {devices/lab_pin.sym} 800 -1070 0 0 {name=l32 sig_type=std_logic lab=rh10}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 900 -1100 0 0 {name=Rhi11
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -1130 0 0 {name=l34 sig_type=std_logic lab=rh10}
C {devices/lab_pin.sym} 900 -1070 0 0 {name=l35 sig_type=std_logic lab=rh11}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l36 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1000 -1100 0 0 {name=Rhi12
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -1130 0 0 {name=l37 sig_type=std_logic lab=rh11}
C {devices/lab_pin.sym} 1000 -1070 0 0 {name=l38 sig_type=std_logic lab=rh12}
C {devices/lab_pin.sym} 980 -1100 0 0 {name=l39 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 -1100 0 0 {name=Rhi13
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -1130 0 0 {name=l40 sig_type=std_logic lab=rh12}
C {devices/lab_pin.sym} 1100 -1070 0 0 {name=l41 sig_type=std_logic lab=rh13}
C {devices/lab_pin.sym} 1080 -1100 0 0 {name=l42 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1200 -1100 0 0 {name=Rhi14
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -1130 0 0 {name=l43 sig_type=std_logic lab=rh13}
C {devices/lab_pin.sym} 1200 -1070 0 0 {name=l44 sig_type=std_logic lab=rh14}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l45 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1300 -1100 0 0 {name=Rhi15
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -1130 0 0 {name=l46 sig_type=std_logic lab=rh14}
C {devices/lab_pin.sym} 1300 -1070 0 0 {name=l47 sig_type=std_logic lab=rh15}
C {devices/lab_pin.sym} 1280 -1100 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 -1100 0 0 {name=Rhi16
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1130 0 0 {name=l49 sig_type=std_logic lab=rh15}
C {devices/lab_pin.sym} 1400 -1070 0 0 {name=l50 sig_type=std_logic lab=rh16}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l51 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1500 -1100 0 0 {name=Rhi17
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -1130 0 0 {name=l52 sig_type=std_logic lab=rh16}
C {devices/lab_pin.sym} 1500 -1070 0 0 {name=l53 sig_type=std_logic lab=rh17}
C {devices/lab_pin.sym} 1480 -1100 0 0 {name=l54 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1600 -1100 0 0 {name=Rhi18
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -1130 0 0 {name=l55 sig_type=std_logic lab=rh17}
C {devices/lab_pin.sym} 1600 -1070 0 0 {name=l56 sig_type=std_logic lab=rh18}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l57 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 -1100 0 0 {name=Rhi19
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -1130 0 0 {name=l58 sig_type=std_logic lab=rh18}
C {devices/lab_pin.sym} 1700 -1070 0 0 {name=l59 sig_type=std_logic lab=rh19}
C {devices/lab_pin.sym} 1680 -1100 0 0 {name=l60 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1800 -1100 0 0 {name=Rhi20
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -1130 0 0 {name=l61 sig_type=std_logic lab=rh19}
C {devices/lab_pin.sym} 1800 -1070 0 0 {name=l62 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} 1780 -1100 0 0 {name=l63 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1900 -1100 0 0 {name=Rlo1
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -1130 0 0 {name=l64 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1900 -1070 0 0 {name=l65 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 1880 -1100 0 0 {name=l66 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 -1100 0 0 {name=Rlo2
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -1130 0 0 {name=l67 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 2000 -1070 0 0 {name=l68 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 1980 -1100 0 0 {name=l69 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2100 -1100 0 0 {name=Rdum2
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -1130 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2100 -1070 0 0 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2080 -1100 0 0 {name=l72 sig_type=std_logic lab=VSSA}
T {2 pF units (31.5 x 31.5) with the top plate (c0) on IN and the bottom plate on the driven force node} -200 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -850 0 0 {name=Chi1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -880 0 0 {name=l73 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -100 -820 0 0 {name=l74 sig_type=std_logic lab=FH}
T {Cf_hi 4 pF for 40 kHz} -80 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -850 0 0 {name=Chi2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -880 0 0 {name=l75 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 -820 0 0 {name=l76 sig_type=std_logic lab=FH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -850 0 0 {name=Clo1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -880 0 0 {name=l77 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 300 -820 0 0 {name=l78 sig_type=std_logic lab=FL}
T {Cf_lo 20 pF puts the feedback zero (80 kHz) below the loop crossing} 320 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -850 0 0 {name=Clo2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -880 0 0 {name=l79 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l80 sig_type=std_logic lab=FL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -850 0 0 {name=Clo3 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -880 0 0 {name=l81 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l82 sig_type=std_logic lab=FL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -850 0 0 {name=Clo4 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -880 0 0 {name=l83 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 600 -820 0 0 {name=l84 sig_type=std_logic lab=FL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -850 0 0 {name=Clo5 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -880 0 0 {name=l85 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 700 -820 0 0 {name=l86 sig_type=std_logic lab=FL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -850 0 0 {name=Clo6 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -880 0 0 {name=l87 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l88 sig_type=std_logic lab=FL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -850 0 0 {name=Clo7 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -880 0 0 {name=l89 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l90 sig_type=std_logic lab=FL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -850 0 0 {name=Clo8 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -880 0 0 {name=l91 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1000 -820 0 0 {name=l92 sig_type=std_logic lab=FL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -850 0 0 {name=Clo9 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -880 0 0 {name=l93 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1100 -820 0 0 {name=l94 sig_type=std_logic lab=FL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -850 0 0 {name=Clo10 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -880 0 0 {name=l95 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1200 -820 0 0 {name=l96 sig_type=std_logic lab=FL}
T {Range TG PMOS wells are on VDDA because every p+ diffusion stays between VSSA and VDDA} -200 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -600 0 0 {name=Mfh_n
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l97 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l98 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} -280 -570 0 1 {name=l99 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {force hi, 0.3 uA max awake; in sleep it takes the high range's share at VDDA} -260 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=Mfh_p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l101 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l102 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l103 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {minimum, conducts at fast corners only} 340 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=Mfl_n
W=48
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l105 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l106 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l107 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {force lo, also carries the photocurrent in sleep with its gate at VDDA} 1240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -600 0 0 {name=Mfl_p
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l109 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l110 sig_type=std_logic lab=force_lo_b}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l111 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {half the NMOS width, fast corners only} 1840 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -600 0 0 {name=Msh_n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -630 0 1 {name=l113 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l114 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2720 -570 0 1 {name=l115 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l116 sig_type=std_logic lab=VSSA}
T {sense hi, 2 pF sampling charge only} 2740 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -600 0 0 {name=Msh_p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -630 0 1 {name=l117 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l118 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l119 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3320 -600 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {minimum} 3340 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -600 0 0 {name=Msl_n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -630 0 1 {name=l121 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l122 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 4220 -570 0 1 {name=l123 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4220 -600 0 1 {name=l124 sig_type=std_logic lab=VSSA}
T {sense lo, same as sense hi} 4240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -600 0 0 {name=Msl_p
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -630 0 1 {name=l125 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 4780 -600 0 0 {name=l126 sig_type=std_logic lab=lo_b}
C {devices/lab_pin.sym} 4820 -570 0 1 {name=l127 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4820 -600 0 1 {name=l128 sig_type=std_logic lab=VDDA}
T {minimum} 4840 -650 0 0 0.2 0.2 {}
T {In sleep the photocurrent flows from VSSA through this clamp and the force switches, all with} -200 -500 0 0 0.2 0.2 {}
T {their gates at VDDA, so no node below VSSA meets a gate at VDDL} -200 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 -600 0 0 {name=Mhold
W=96
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -630 0 1 {name=l129 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 5380 -600 0 0 {name=l130 sig_type=std_logic lab=hold_a}
C {devices/lab_pin.sym} 5420 -570 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 5420 -600 0 1 {name=l132 sig_type=std_logic lab=VSSA}
T {OUT within 10 mV of VSSA at 1 uA in either range, slow_cold} 5440 -650 0 0 0.2 0.2 {}
T {No reset switch of its own: in reset force_lo closes too, so the reset loop is the low-range loop} -200 -430 0 0 0.2 0.2 {}
T {in parallel with the high-range one, and Cf_hi discharges through Rf_lo.} -200 -400 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -300 0 0 {name=Cw_IN m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l133 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l134 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1900 -300 0 0 {name=Cw_FH m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l135 sig_type=std_logic lab=FH}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l136 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2000 -300 0 0 {name=Cw_FL m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l137 sig_type=std_logic lab=FL}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l138 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2100 -300 0 0 {name=Cw_ota_out m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l139 sig_type=std_logic lab=ota_out}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l140 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2200 -300 0 0 {name=Cw_OUT m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 -330 0 0 {name=l141 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2200 -270 0 0 {name=l142 sig_type=std_logic lab=VSSA}
T {typed out by xschem/gen/tia_fb.py, so edit the script and run it again} -400 -1500 0 0 0.2 0.2 {}
