v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 300 0 1 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -400 -480 0 1 {name=p_VDDL lab=VDDL}
C {devices/iopin.sym} -400 200 0 1 {name=p_IREF lab=IREF}
C {devices/opin.sym} 1100 0 0 0 {name=p_vbn1 lab=vbn1}
C {devices/opin.sym} 1100 -330 0 0 {name=p_vbp2 lab=vbp2}
C {devices/ipin.sym} -400 80 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 -40 0 0 {name=p_en_l lab=en_l}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MS0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MP0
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
C {sky130_fd_pr/nfet_01v8.sym} 340 -150 2 1 {name=MD0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -250 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 150 0 0 {name=MN0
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 -420 0 0 {name=MK0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=MC0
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 150 0 0 {name=MC1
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
C {devices/capa.sym} 160 50 0 0 {name=Cw_pref m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 760 -250 0 0 {name=Cw_vbp2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 940 150 0 0 {name=Cw_vbn1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N -400 -480 1040 -480 {}
N -400 -400 560 -400 {}
N -400 300 940 300 {}
N -400 -40 -350 -40 {}
N -400 80 -350 80 {}
N 20 -280 20 -400 {}
N 20 -220 20 70 {}
N -20 -250 -60 -250 {}
N -60 -250 -60 -330 {}
N -60 -330 1100 -330 {}
N 20 -250 40 -250 {}
N 40 -250 40 -330 {}
N -20 100 -40 100 {}
N 20 130 20 200 {}
N 20 200 -400 200 {}
N 20 100 50 100 {}
N 50 100 50 300 {}
N 220 -280 220 -400 {}
N 220 -220 220 -80 {}
N 220 -250 240 -250 {}
N 240 -250 240 -280 {}
N 240 -280 220 -280 {}
N 180 -250 160 -250 {}
N 20 -80 360 -80 {}
N 360 -80 360 -120 {}
N 360 -180 360 -330 {}
N 320 -150 300 -150 {}
N 360 -150 390 -150 {}
N 160 20 160 -80 {}
N 160 80 160 300 {}
N 560 -280 560 -400 {}
N 520 -250 500 -250 {}
N 500 -250 500 -330 {}
N 560 -250 580 -250 {}
N 580 -250 580 -330 {}
N 560 -220 560 120 {}
N 520 150 500 150 {}
N 500 150 500 100 {}
N 500 100 560 100 {}
N 560 180 560 300 {}
N 560 150 580 150 {}
N 580 150 580 180 {}
N 580 180 560 180 {}
N 560 0 1100 0 {}
N 800 120 800 0 {}
N 800 180 800 300 {}
N 800 150 820 150 {}
N 820 150 820 180 {}
N 820 180 800 180 {}
N 760 150 740 150 {}
N 940 120 940 0 {}
N 940 180 940 300 {}
N 760 -280 760 -330 {}
N 760 -220 760 -200 {}
N 1040 -450 1040 -480 {}
N 1040 -390 1040 -330 {}
N 1040 -420 1060 -420 {}
N 1060 -420 1060 -450 {}
N 1060 -450 1040 -450 {}
N 1000 -420 980 -420 {}
C {devices/lab_pin.sym} -350 -40 0 1 {name=l1 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} -350 80 0 1 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_wire.sym} 20 -150 3 0 {name=l3 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -40 100 0 0 {name=l4 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 160 -250 0 0 {name=l5 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l6 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 390 -150 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 740 150 0 0 {name=l8 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l10 sig_type=std_logic lab=en_l}
T {unit 20/2 at 100 nA,} 30 -200 0 0 0.2 0.2 {}
T {body on gate} 30 -180 0 0 0.2 0.2 {}
T {series switch,} 30 140 0 0 0.2 0.2 {}
T {opens IREF} 30 160 0 0 0.2 0.2 {}
T {pref to VDDA} 230 -200 0 0 0.2 0.2 {}
T {closes the diode} 370 -130 0 0 0.2 0.2 {}
T {only when enabled} 370 -110 0 0 0.2 0.2 {}
T {3 units: 300 nA,} 570 -200 0 0 0.2 0.2 {}
T {so vbn1 settles in time} 570 -180 0 0 0.2 0.2 {}
T {W/L 27 at 300 nA:} 570 200 0 0 0.2 0.2 {}
T {0.2 uA per input unit} 570 220 0 0 0.2 0.2 {}
T {vbn1 to VSSA} 810 200 0 0 0.2 0.2 {}
T {vbp2 to VDDL,} 1050 -375 0 0 0.2 0.2 {}
T {n-well on VDDL} 1050 -355 0 0 0.2 0.2 {}
T {tia_bias: input-pair gate bias vbn1 from IREF} -400 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=MI0p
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MI0n
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MK0d
W=0.5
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
C {devices/lab_pin.sym} 1380 -400 0 0 {name=lk1 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=lk2 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=lk3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1520 -290 0 0 {name=lk4 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1300 -260 0 1 {name=lk5 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=lk6 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=lk7 sig_type=std_logic lab=en_b}
N 1520 -450 1540 -450 {}
N 1540 -450 1540 -480 {}
N 1540 -480 1520 -480 {}
N 1520 -350 1540 -350 {}
N 1540 -350 1540 -320 {}
N 1540 -320 1520 -320 {}
N 1480 -450 1460 -450 {}
N 1460 -450 1460 -350 {}
N 1460 -350 1480 -350 {}
N 1520 -420 1520 -380 {}
N 1380 -400 1460 -400 {}
N 1520 -400 1620 -400 {}
N 1520 -480 1520 -510 {}
N 1520 -320 1520 -290 {}
N 1260 -230 1260 -260 {}
N 1260 -170 1260 -140 {}
N 1260 -260 1300 -260 {}
N 1300 -260 1300 -140 {}
N 1300 -140 1260 -140 {}
N 1260 -200 1280 -200 {}
N 1220 -200 1180 -200 {}
T {half of MK0, every terminal but the gate on vbp2: cancels the charge MK0 dumps} 1060 -110 0 0 0.2 0.2 {}
T {onto vbp2 as it turns off, which would lift vbp2 above VDDL at 1.95 V} 1060 -90 0 0 0.2 0.2 {}
T {en_b lags en_l by one gate} 1560 -500 0 0 0.2 0.2 {}
