v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_any: OR of the four channel enables for the shared blocks} -300 -960 0 0 0.4 0.4 {}
T {series PMOS 2/0.35, L=0.35 for leakage as in tia_ctrl} 260 -660 0 0 0.2 0.2 {}
T {minimum NMOS} 300 50 0 0 0.2 0.2 {}
T {inverter as in tia_ctrl} 700 -420 0 0 0.2 0.2 {}
N -300 -820 -240 -820 {}
N -300 -780 -240 -780 {}
N -200 -700 820 -700 {}
N -200 100 820 100 {}
N -300 -640 80 -640 {}
N -300 -560 80 -560 {}
N -300 -480 80 -480 {}
N -300 -400 80 -400 {}
N 120 -700 120 -670 {}
N 120 -610 120 -590 {}
N 120 -530 120 -510 {}
N 120 -450 120 -430 {}
N 120 -370 120 -100 {}
N 120 -640 160 -640 {}
N 120 -560 160 -560 {}
N 120 -480 160 -480 {}
N 120 -400 160 -400 {}
N 160 -700 160 -640 {}
N 160 -640 160 -560 {}
N 160 -560 160 -480 {}
N 160 -480 160 -400 {}
N 60 0 80 0 {}
N 210 0 230 0 {}
N 360 0 380 0 {}
N 510 0 530 0 {}
N 120 -100 120 -30 {}
N 120 30 120 100 {}
N 120 0 140 0 {}
N 140 0 140 30 {}
N 120 30 140 30 {}
N 270 -100 270 -30 {}
N 270 30 270 100 {}
N 270 0 290 0 {}
N 290 0 290 30 {}
N 270 30 290 30 {}
N 420 -100 420 -30 {}
N 420 30 420 100 {}
N 420 0 440 0 {}
N 440 0 440 30 {}
N 420 30 440 30 {}
N 570 -100 570 -30 {}
N 570 30 570 100 {}
N 570 0 590 0 {}
N 590 0 590 30 {}
N 570 30 590 30 {}
N 120 -100 270 -100 {}
N 270 -100 420 -100 {}
N 420 -100 570 -100 {}
N 570 -100 650 -100 {}
N 650 -280 650 -100 {}
N 650 -280 710 -280 {}
N 650 -100 650 -60 {}
N 650 0 650 100 {}
N 770 -700 770 -360 {}
N 770 -300 770 -280 {}
N 770 -280 770 -260 {}
N 770 -200 770 100 {}
N 770 -330 790 -330 {}
N 790 -360 790 -330 {}
N 770 -360 790 -360 {}
N 770 -230 790 -230 {}
N 790 -230 790 -200 {}
N 770 -200 790 -200 {}
N 710 -330 730 -330 {}
N 710 -230 730 -230 {}
N 710 -330 710 -280 {}
N 710 -280 710 -230 {}
N 770 -280 900 -280 {}
C {devices/iopin.sym} -300 -820 0 1 {name=p_VDDL lab=VDDL}
C {devices/iopin.sym} -300 -780 0 1 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -300 -640 0 0 {name=p_en0 lab=en0}
C {devices/ipin.sym} -300 -560 0 0 {name=p_en1 lab=en1}
C {devices/ipin.sym} -300 -480 0 0 {name=p_en2 lab=en2}
C {devices/ipin.sym} -300 -400 0 0 {name=p_en3 lab=en3}
C {devices/opin.sym} 900 -280 0 0 {name=p_any lab=any}
C {sky130_fd_pr/pfet_01v8.sym} 100 -640 0 0 {name=Mp_en0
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=Mp_en1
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=Mp_en2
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=Mp_en3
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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=Mn_en0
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
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mn_en1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mn_en2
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
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=Mn_en3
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
C {sky130_fd_pr/pfet_01v8.sym} 750 -330 0 0 {name=Mp_any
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
C {sky130_fd_pr/nfet_01v8.sym} 750 -230 0 0 {name=Mn_any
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
C {devices/capa.sym} 650 -30 0 0 {name=Cw_nor m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -240 -820 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -240 -780 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -200 -700 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -200 100 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 60 0 0 0 {name=l5 sig_type=std_logic lab=en0}
C {devices/lab_pin.sym} 210 0 0 0 {name=l6 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 360 0 0 0 {name=l7 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 510 0 0 0 {name=l8 sig_type=std_logic lab=en3}
C {devices/lab_wire.sym} 400 -100 0 0 {name=l9 sig_type=std_logic lab=nor}
