v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -300 300 0 1 {name=p_VSSA lab=VSSA}
C {devices/opin.sym} 780 -460 0 0 {name=p_vcm lab=vcm}
C {devices/ipin.sym} -300 -100 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -300 -550 0 0 {name=p_en_l lab=en_l}
C {sky130_fd_pr/nfet_01v8.sym} -100 -550 0 0 {name=Msw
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
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=Rtop1
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=Rtop2
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=Rtop3
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=Rtop4
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=Rtop5
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rtop6
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=Rtop7
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=Rtop8
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 160 2 0 {name=Rtop9
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 80 2 0 {name=Rtop10
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 0 2 0 {name=Rtop11
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 -80 2 0 {name=Rtop12
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 -160 2 0 {name=Rtop13
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 -240 2 0 {name=Rtop14
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 -320 2 0 {name=Rtop15
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 -400 2 0 {name=Rtop16
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=Rbot1
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -320 0 0 {name=Rbot2
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -240 0 0 {name=Rbot3
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -160 0 0 {name=Rbot4
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -80 0 0 {name=Rbot5
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rbot6
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 80 0 0 {name=Rbot7
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=Rbot8
W=1.41
L=216
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -100 0 0 {name=Cdec1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 510 -100 0 0 {name=Cdec2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 0 {name=Mclamp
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
C {devices/capa.sym} 600 -100 0 0 {name=Cw_vcm m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -180 -380 0 0 {name=Cw_top m=1 value=5f footprint=1206 device="ceramic capacitor"}
N -300 -700 780 -700 {}
N -300 300 780 300 {}
N -300 -550 -120 -550 {}
N -80 -580 -80 -700 {}
N -80 -550 -50 -550 {}
N -80 -520 -80 -470 {}
N -80 -470 0 -470 {}
N 0 -470 0 -430 {}
N 0 -370 0 -350 {}
N 0 -290 0 -270 {}
N 0 -210 0 -190 {}
N 0 -130 0 -110 {}
N 0 -50 0 -30 {}
N 0 30 0 50 {}
N 0 110 0 130 {}
N 0 190 120 190 {}
N 120 130 120 110 {}
N 120 50 120 30 {}
N 120 -30 120 -50 {}
N 120 -110 120 -130 {}
N 120 -190 120 -210 {}
N 120 -270 120 -290 {}
N 120 -350 120 -370 {}
N 300 -370 300 -350 {}
N 300 -290 300 -270 {}
N 300 -210 300 -190 {}
N 300 -130 300 -110 {}
N 300 -50 300 -30 {}
N 300 30 300 50 {}
N 300 110 300 130 {}
N 300 190 300 300 {}
N -20 -400 -20 -320 {}
N -20 -320 -20 -240 {}
N -20 -240 -20 -160 {}
N -20 -160 -20 -80 {}
N -20 -80 -20 0 {}
N -20 0 -20 80 {}
N -20 80 -20 160 {}
N -20 160 -20 300 {}
N 140 -400 140 -320 {}
N 140 -320 140 -240 {}
N 140 -240 140 -160 {}
N 140 -160 140 -80 {}
N 140 -80 140 0 {}
N 140 0 140 80 {}
N 140 80 140 160 {}
N 140 160 140 300 {}
N 280 -400 280 -320 {}
N 280 -320 280 -240 {}
N 280 -240 280 -160 {}
N 280 -160 280 -80 {}
N 280 -80 280 0 {}
N 280 0 280 80 {}
N 280 80 280 160 {}
N 280 160 280 300 {}
N 120 -430 120 -460 {}
N 120 -460 300 -460 {}
N 300 -460 780 -460 {}
N 300 -430 300 -460 {}
N 420 -130 420 -460 {}
N 420 -70 420 300 {}
N 510 -130 510 -460 {}
N 510 -70 510 300 {}
N 600 -130 600 -460 {}
N 600 -70 600 300 {}
N 720 -130 720 -460 {}
N 720 -70 720 300 {}
N 720 -100 740 -100 {}
N 740 -100 740 -70 {}
N 740 -70 720 -70 {}
N 680 -100 660 -100 {}
N -300 -100 -250 -100 {}
N -180 -410 -180 -470 {}
N -180 -470 -80 -470 {}
N -180 -350 -180 300 {}
C {devices/lab_pin.sym} -50 -550 0 1 {name=l1 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} -40 -470 0 0 {name=l2 sig_type=std_logic lab=top}
C {devices/lab_wire.sym} 0 -360 1 0 {name=l3 sig_type=std_logic lab=rt1}
C {devices/lab_wire.sym} 0 -280 1 0 {name=l4 sig_type=std_logic lab=rt2}
C {devices/lab_wire.sym} 0 -200 1 0 {name=l5 sig_type=std_logic lab=rt3}
C {devices/lab_wire.sym} 0 -120 1 0 {name=l6 sig_type=std_logic lab=rt4}
C {devices/lab_wire.sym} 0 -40 1 0 {name=l7 sig_type=std_logic lab=rt5}
C {devices/lab_wire.sym} 0 40 1 0 {name=l8 sig_type=std_logic lab=rt6}
C {devices/lab_wire.sym} 0 120 1 0 {name=l9 sig_type=std_logic lab=rt7}
C {devices/lab_wire.sym} 60 190 0 0 {name=l10 sig_type=std_logic lab=rt8}
C {devices/lab_wire.sym} 120 120 3 0 {name=l11 sig_type=std_logic lab=rt9}
C {devices/lab_wire.sym} 120 40 3 0 {name=l12 sig_type=std_logic lab=rt10}
C {devices/lab_wire.sym} 120 -40 3 0 {name=l13 sig_type=std_logic lab=rt11}
C {devices/lab_wire.sym} 120 -120 3 0 {name=l14 sig_type=std_logic lab=rt12}
C {devices/lab_wire.sym} 120 -200 3 0 {name=l15 sig_type=std_logic lab=rt13}
C {devices/lab_wire.sym} 120 -280 3 0 {name=l16 sig_type=std_logic lab=rt14}
C {devices/lab_wire.sym} 120 -360 3 0 {name=l17 sig_type=std_logic lab=rt15}
C {devices/lab_wire.sym} 300 -360 3 0 {name=l18 sig_type=std_logic lab=rb1}
C {devices/lab_wire.sym} 300 -280 3 0 {name=l19 sig_type=std_logic lab=rb2}
C {devices/lab_wire.sym} 300 -200 3 0 {name=l20 sig_type=std_logic lab=rb3}
C {devices/lab_wire.sym} 300 -120 3 0 {name=l21 sig_type=std_logic lab=rb4}
C {devices/lab_wire.sym} 300 -40 3 0 {name=l22 sig_type=std_logic lab=rb5}
C {devices/lab_wire.sym} 300 40 3 0 {name=l23 sig_type=std_logic lab=rb6}
C {devices/lab_wire.sym} 300 120 3 0 {name=l24 sig_type=std_logic lab=rb7}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l25 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -250 -100 0 1 {name=l26 sig_type=std_logic lab=pd}
T {gate at VDDL, pA off leakage} -40 -620 0 0 0.2 0.2 {}
T {16 units of 50 kOhm (W=1.41 L=216) over 8 give VDDA/3 at 0.5 uA} -60 -800 0 0 0.2 0.2 {}
T {and a 267 kOhm Thevenin source} -60 -775 0 0 0.2 0.2 {}
T {4 pF: with 3 pF of OTA bulk load,} 380 -420 0 0 0.2 0.2 {}
T {vcm still settles to 0.5% in 13 us at slow_cold} 380 -395 0 0 0.2 0.2 {}
T {holds vcm at VSSA,} 740 -160 0 0 0.2 0.2 {}
T {pA off leakage} 740 -140 0 0 0.2 0.2 {}
T {tia_vcm: VDDA/3 reference for the input common mode} -300 -900 0 0 0.4 0.4 {}
