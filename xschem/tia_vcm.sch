v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate at VDDL, pA off leakage} -60 -1150 0 0 0.2 0.2 {}
T {16 units of 50 kOhm (W=1.41 L=216) over 8 give VDDA/3 at 0.5 uA and 267k Thevenin} -200 -960 0 0 0.2 0.2 {}
T {Kept at 4 pF because with 3 pF of OTA bulk load vcm takes 13 us to settle to 0.5% at slow_cold} -200 -520 0 0 0.2 0.2 {}
T {holds vcm at VSSA, pA off leakage} 340 -450 0 0 0.2 0.2 {}
T {typed out by xschem/gen/tia_vcm.py, so edit the script and run it again} -400 -1500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_VSSA lab=VSSA}
C {devices/opin.sym} -400 -1120 0 0 {name=p_vcm lab=vcm}
C {devices/ipin.sym} -400 -1080 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 -1040 0 0 {name=p_en_l lab=en_l}
C {sky130_fd_pr/nfet_01v8.sym} -100 -1100 0 0 {name=Msw
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -1130 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -120 -1100 0 0 {name=l2 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} -80 -1070 0 1 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -80 -1100 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} -100 -850 0 0 {name=Rtop1
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 -880 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -100 -820 0 0 {name=l6 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} -120 -850 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 -850 0 0 {name=Rtop2
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -880 0 0 {name=l8 sig_type=std_logic lab=rt1}
C {devices/lab_pin.sym} 0 -820 0 0 {name=l9 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 100 -850 0 0 {name=Rtop3
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -880 0 0 {name=l11 sig_type=std_logic lab=rt2}
C {devices/lab_pin.sym} 100 -820 0 0 {name=l12 sig_type=std_logic lab=rt3}
C {devices/lab_pin.sym} 80 -850 0 0 {name=l13 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 -850 0 0 {name=Rtop4
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -880 0 0 {name=l14 sig_type=std_logic lab=rt3}
C {devices/lab_pin.sym} 200 -820 0 0 {name=l15 sig_type=std_logic lab=rt4}
C {devices/lab_pin.sym} 180 -850 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 300 -850 0 0 {name=Rtop5
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -880 0 0 {name=l17 sig_type=std_logic lab=rt4}
C {devices/lab_pin.sym} 300 -820 0 0 {name=l18 sig_type=std_logic lab=rt5}
C {devices/lab_pin.sym} 280 -850 0 0 {name=l19 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 -850 0 0 {name=Rtop6
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -880 0 0 {name=l20 sig_type=std_logic lab=rt5}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l21 sig_type=std_logic lab=rt6}
C {devices/lab_pin.sym} 380 -850 0 0 {name=l22 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 -850 0 0 {name=Rtop7
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -880 0 0 {name=l23 sig_type=std_logic lab=rt6}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l24 sig_type=std_logic lab=rt7}
C {devices/lab_pin.sym} 480 -850 0 0 {name=l25 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 -850 0 0 {name=Rtop8
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -880 0 0 {name=l26 sig_type=std_logic lab=rt7}
C {devices/lab_pin.sym} 600 -820 0 0 {name=l27 sig_type=std_logic lab=rt8}
C {devices/lab_pin.sym} 580 -850 0 0 {name=l28 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 700 -850 0 0 {name=Rtop9
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -880 0 0 {name=l29 sig_type=std_logic lab=rt8}
C {devices/lab_pin.sym} 700 -820 0 0 {name=l30 sig_type=std_logic lab=rt9}
C {devices/lab_pin.sym} 680 -850 0 0 {name=l31 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 -850 0 0 {name=Rtop10
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -880 0 0 {name=l32 sig_type=std_logic lab=rt9}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l33 sig_type=std_logic lab=rt10}
C {devices/lab_pin.sym} 780 -850 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 900 -850 0 0 {name=Rtop11
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -880 0 0 {name=l35 sig_type=std_logic lab=rt10}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l36 sig_type=std_logic lab=rt11}
C {devices/lab_pin.sym} 880 -850 0 0 {name=l37 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1000 -850 0 0 {name=Rtop12
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -880 0 0 {name=l38 sig_type=std_logic lab=rt11}
C {devices/lab_pin.sym} 1000 -820 0 0 {name=l39 sig_type=std_logic lab=rt12}
C {devices/lab_pin.sym} 980 -850 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 -850 0 0 {name=Rtop13
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -880 0 0 {name=l41 sig_type=std_logic lab=rt12}
C {devices/lab_pin.sym} 1100 -820 0 0 {name=l42 sig_type=std_logic lab=rt13}
C {devices/lab_pin.sym} 1080 -850 0 0 {name=l43 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1200 -850 0 0 {name=Rtop14
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -880 0 0 {name=l44 sig_type=std_logic lab=rt13}
C {devices/lab_pin.sym} 1200 -820 0 0 {name=l45 sig_type=std_logic lab=rt14}
C {devices/lab_pin.sym} 1180 -850 0 0 {name=l46 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1300 -850 0 0 {name=Rtop15
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -880 0 0 {name=l47 sig_type=std_logic lab=rt14}
C {devices/lab_pin.sym} 1300 -820 0 0 {name=l48 sig_type=std_logic lab=rt15}
C {devices/lab_pin.sym} 1280 -850 0 0 {name=l49 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 -850 0 0 {name=Rtop16
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -880 0 0 {name=l50 sig_type=std_logic lab=rt15}
C {devices/lab_pin.sym} 1400 -820 0 0 {name=l51 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l52 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} -100 -650 0 0 {name=Rbot1
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -100 -680 0 0 {name=l53 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 -620 0 0 {name=l54 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} -120 -650 0 0 {name=l55 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 -650 0 0 {name=Rbot2
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l56 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l57 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 100 -650 0 0 {name=Rbot3
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -680 0 0 {name=l59 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 100 -620 0 0 {name=l60 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 80 -650 0 0 {name=l61 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 -650 0 0 {name=Rbot4
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -680 0 0 {name=l62 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 200 -620 0 0 {name=l63 sig_type=std_logic lab=rb4}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 300 -650 0 0 {name=Rbot5
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -680 0 0 {name=l65 sig_type=std_logic lab=rb4}
C {devices/lab_pin.sym} 300 -620 0 0 {name=l66 sig_type=std_logic lab=rb5}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l67 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 400 -650 0 0 {name=Rbot6
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -680 0 0 {name=l68 sig_type=std_logic lab=rb5}
C {devices/lab_pin.sym} 400 -620 0 0 {name=l69 sig_type=std_logic lab=rb6}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 -650 0 0 {name=Rbot7
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -680 0 0 {name=l71 sig_type=std_logic lab=rb6}
C {devices/lab_pin.sym} 500 -620 0 0 {name=l72 sig_type=std_logic lab=rb7}
C {devices/lab_pin.sym} 480 -650 0 0 {name=l73 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 -650 0 0 {name=Rbot8
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -680 0 0 {name=l74 sig_type=std_logic lab=rb7}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l75 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l76 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -400 0 0 {name=Cdec1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -430 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 -370 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=Cdec2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l79 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l80 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=Mclamp
W=1
L=0.5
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=l81 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l82 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 600 -400 0 0 {name=Cw_vcm m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l86 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 700 -400 0 0 {name=Cw_top m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l87 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l88 sig_type=std_logic lab=VSSA}
