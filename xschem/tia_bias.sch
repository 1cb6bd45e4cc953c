v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -200 -360 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -200 -320 0 0 {name=p_VDDL lab=VDDL}
C {devices/iopin.sym} -200 -280 0 0 {name=p_IREF lab=IREF}
C {devices/opin.sym} -200 -240 0 0 {name=p_vbn1 lab=vbn1}
C {devices/opin.sym} -200 -200 0 0 {name=p_vbp2 lab=vbp2}
C {devices/ipin.sym} -200 -160 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -200 -120 0 0 {name=p_en_l lab=en_l}
T {Reference branch} 0 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -400 0 0 {name=MS0
W=2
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
C {devices/lab_pin.sym} 80 -430 0 1 {name=l1 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l2 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 80 -370 0 1 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {series switch, opens IREF} 100 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -400 0 0 {name=MP0
W=20
L=2
nf=2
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
C {devices/lab_pin.sym} 500 -370 0 1 {name=l5 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l6 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l8 sig_type=std_logic lab=vbp2}
T {unit 20/2 at 100 nA, body on gate} 520 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MD0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l9 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l10 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l11 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {closes the diode only when enabled} 940 -450 0 0 0.2 0.2 {}
T {Input-pair gate bias} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 0 0 0 {name=MP1
W=60
L=2
nf=6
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l13 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 40 0 0 0 {name=l14 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 80 0 0 1 {name=l16 sig_type=std_logic lab=vbp2}
T {3 units: 300 nA so vbn1 settles in time} 100 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MN0
W=108
L=4
nf=9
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
C {devices/lab_pin.sym} 500 -30 0 1 {name=l17 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l18 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 500 30 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 500 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {W/L 27 at 300 nA: 0.2 uA per input unit} 520 -50 0 0 0.2 0.2 {}
T {Power-down clamps} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 400 0 0 {name=MK0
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 430 0 1 {name=l21 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 40 400 0 0 {name=l22 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 80 370 0 1 {name=l23 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 80 400 0 1 {name=l24 sig_type=std_logic lab=VDDL}
T {vbp2 to VDDL, n-well on VDDL} 100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 400 0 0 {name=MC0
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
C {devices/lab_pin.sym} 500 430 0 1 {name=l25 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 460 400 0 0 {name=l26 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 500 370 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 400 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {pref to VDDA} 520 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MC1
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l29 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l30 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 430 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 400 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {vbn1 to VSSA} 940 350 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 60 800 0 0 {name=Cw_pref m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 60 770 0 0 {name=l33 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 60 830 0 0 {name=l34 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 480 800 0 0 {name=Cw_vbp2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 770 0 0 {name=l35 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 480 830 0 0 {name=l36 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 900 800 0 0 {name=Cw_vbn1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 770 0 0 {name=l37 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 900 830 0 0 {name=l38 sig_type=std_logic lab=VSSA}
T {typed out by xschem/gen/ota_bias.py from xschem/gen/ota_bias_devices.py, so edit the script and run it again} -400 -1500 0 0 0.2 0.2 {}
