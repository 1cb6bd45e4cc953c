v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_disable: a disabled channel stays in reset with its output clamped} -300 -960 0 0 0.4 0.4 {}
T {off is the channel's pd_l, high while its ana_en is low, so fb_rst_ch = fb_rst or off} -300 -900 0 0 0.2 0.2 {}
T {and hold_ch = hold or off. The shared fb_rst and hold fall once any channel wakes.} -300 -880 0 0 0.2 0.2 {}
T {series PMOS 2/0.35, L=0.35 for leakage as in tia_ctrl} 260 -640 0 0 0.2 0.2 {}
T {minimum NMOS} 180 -330 0 0 0.2 0.2 {}
T {inverter as in tia_ctrl} 420 -620 0 0 0.2 0.2 {}
N -300 -820 -240 -820 {}
N -300 -780 -240 -780 {}
N -200 -700 560 -700 {}
N -200 -300 560 -300 {}
N 120 -700 120 -650 {}
N 120 -590 120 -570 {}
N 120 -510 120 -440 {}
N 120 -440 120 -410 {}
N 120 -350 120 -300 {}
N 270 -440 270 -410 {}
N 270 -350 270 -300 {}
N 120 -440 270 -440 {}
N 120 -620 160 -620 {}
N 120 -540 160 -540 {}
N 160 -700 160 -620 {}
N 160 -620 160 -540 {}
N 120 -380 140 -380 {}
N 140 -380 140 -350 {}
N 120 -350 140 -350 {}
N 270 -380 290 -380 {}
N 290 -380 290 -350 {}
N 270 -350 290 -350 {}
N 60 -380 80 -380 {}
N 210 -380 230 -380 {}
N 270 -440 350 -440 {}
N 350 -470 350 -440 {}
N 350 -470 410 -470 {}
N 410 -540 430 -540 {}
N 410 -400 430 -400 {}
N 410 -540 410 -470 {}
N 410 -470 410 -400 {}
N 470 -700 470 -570 {}
N 470 -510 470 -470 {}
N 470 -470 470 -430 {}
N 470 -370 470 -300 {}
N 470 -470 600 -470 {}
N 470 -540 490 -540 {}
N 490 -570 490 -540 {}
N 470 -570 490 -570 {}
N 470 -400 490 -400 {}
N 490 -400 490 -370 {}
N 470 -370 490 -370 {}
N -300 -620 80 -620 {}
N -300 -540 80 -540 {}
N -200 -100 560 -100 {}
N -200 300 560 300 {}
N 120 -100 120 -50 {}
N 120 10 120 30 {}
N 120 90 120 160 {}
N 120 160 120 190 {}
N 120 250 120 300 {}
N 270 160 270 190 {}
N 270 250 270 300 {}
N 120 160 270 160 {}
N 120 -20 160 -20 {}
N 120 60 160 60 {}
N 160 -100 160 -20 {}
N 160 -20 160 60 {}
N 120 220 140 220 {}
N 140 220 140 250 {}
N 120 250 140 250 {}
N 270 220 290 220 {}
N 290 220 290 250 {}
N 270 250 290 250 {}
N 60 220 80 220 {}
N 210 220 230 220 {}
N 270 160 350 160 {}
N 350 130 350 160 {}
N 350 130 410 130 {}
N 410 60 430 60 {}
N 410 200 430 200 {}
N 410 60 410 130 {}
N 410 130 410 200 {}
N 470 -100 470 30 {}
N 470 90 470 130 {}
N 470 130 470 170 {}
N 470 230 470 300 {}
N 470 130 600 130 {}
N 470 60 490 60 {}
N 490 30 490 60 {}
N 470 30 490 30 {}
N 470 200 490 200 {}
N 490 200 490 230 {}
N 470 230 490 230 {}
N -300 -20 80 -20 {}
N 60 60 80 60 {}
C {devices/iopin.sym} -300 -820 0 1 {name=p_VDDL lab=VDDL}
C {devices/iopin.sym} -300 -780 0 1 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -300 -540 0 0 {name=p_off lab=off}
C {devices/ipin.sym} -300 -620 0 0 {name=p_fb_rst lab=fb_rst}
C {devices/ipin.sym} -300 -20 0 0 {name=p_hold lab=hold}
C {devices/opin.sym} 600 -470 0 0 {name=p_fb_rst_ch lab=fb_rst_ch}
C {devices/opin.sym} 600 130 0 0 {name=p_hold_ch lab=hold_ch}
C {sky130_fd_pr/pfet_01v8.sym} 100 -620 0 0 {name=Mp_fb_rst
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=Mp_fb_rst_off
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -380 0 0 {name=Mn_fb_rst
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 250 -380 0 0 {name=Mn_fb_rst_off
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 450 -540 0 0 {name=Mp_fb_rst_ch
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 450 -400 0 0 {name=Mn_fb_rst_ch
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 -20 0 0 {name=Mp_hold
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=Mp_hold_off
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=Mn_hold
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 250 220 0 0 {name=Mn_hold_off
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 450 60 0 0 {name=Mp_hold_ch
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=Mn_hold_ch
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -820 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -240 -780 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -200 -700 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -200 -300 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 60 -380 0 0 {name=l5 sig_type=std_logic lab=fb_rst}
C {devices/lab_pin.sym} 210 -380 0 0 {name=l6 sig_type=std_logic lab=off}
C {devices/lab_wire.sym} 200 -440 0 0 {name=l7 sig_type=std_logic lab=fb_rst_b}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l8 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -200 300 0 0 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 60 220 0 0 {name=l10 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 210 220 0 0 {name=l11 sig_type=std_logic lab=off}
C {devices/lab_wire.sym} 200 160 0 0 {name=l12 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 60 60 0 0 {name=l13 sig_type=std_logic lab=off}
C {devices/ipin.sym} -300 500 0 0 {name=p_vbn1 lab=vbn1}
C {devices/ipin.sym} -300 560 0 0 {name=p_en lab=en}
C {devices/opin.sym} 600 600 0 0 {name=p_vbn1_ch lab=vbn1_ch}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=Mn_vbn1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 350 680 0 0 {name=Mn_vbn1_off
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
C {devices/lab_pin.sym} 120 440 0 0 {name=lv1 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 160 500 0 1 {name=lv2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 40 500 0 0 {name=lv3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 370 740 0 0 {name=lv4 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 290 680 0 0 {name=lv5 sig_type=std_logic lab=off}
N 120 470 120 440 {}
N 120 500 160 500 {}
N 80 500 40 500 {}
N 120 530 120 600 {}
N 120 600 370 600 {}
N 370 600 600 600 {}
N 370 650 370 600 {}
N 370 680 410 680 {}
N 370 710 370 740 {}
N 410 680 410 740 {}
N 410 740 370 740 {}
N 330 680 290 680 {}
T {A disabled channel's OTA takes its pair's gate bias from its own line, clamped to VSSA. On the shared} -300 420 0 0 0.2 0.2 {}
T {vbn1 its pair would pull d1 low, and the output PMOS would take the header's drain below VSSA with VDDL on its gate.} -300 440 0 0 0.2 0.2 {}
T {gate line only, minimum} 160 460 0 0 0.2 0.2 {}
T {L=0.5 for leakage} 410 640 0 0 0.2 0.2 {}
