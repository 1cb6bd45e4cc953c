v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1400 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -1320 0 1 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -400 -1360 0 1 {name=p_VDDL lab=VDDL}
C {devices/ipin.sym} -400 -1100 0 0 {name=p_ana_en lab=ana_en}
C {devices/ipin.sym} -400 -200 0 0 {name=p_fb_rst lab=fb_rst}
C {devices/ipin.sym} -400 250 0 0 {name=p_rng_hi lab=rng_hi}
C {devices/ipin.sym} -400 1600 0 0 {name=p_hold lab=hold}
C {devices/opin.sym} 900 -1100 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} 900 -650 0 0 {name=p_en_l lab=en_l}
C {devices/opin.sym} 900 -550 0 0 {name=p_pd_l lab=pd_l}
C {devices/opin.sym} 900 -200 0 0 {name=p_rst_l lab=rst_l}
C {devices/opin.sym} 900 1600 0 0 {name=p_hold_l lab=hold_l}
C {devices/opin.sym} 900 250 0 0 {name=p_hi lab=hi}
C {devices/opin.sym} 900 350 0 0 {name=p_hi_b lab=hi_b}
C {devices/opin.sym} 900 800 0 0 {name=p_lo lab=lo}
C {devices/opin.sym} 900 700 0 0 {name=p_lo_b lab=lo_b}
C {devices/opin.sym} 900 1330 0 0 {name=p_force_lo lab=force_lo}
C {devices/opin.sym} 900 1150 0 0 {name=p_force_lo_b lab=force_lo_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=Mp_pd_l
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mn_pd_l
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=Mp_en_l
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=Mn_en_l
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=Mp_rst_l_b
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mn_rst_l_b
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=Mp_rst_l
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=Mn_rst_l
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
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mp_hi_b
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
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mn_hi_b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=Mp_hi
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mn_hi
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 650 0 0 {name=Mp_lo
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=Mn_lo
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 650 0 0 {name=Mp_lo_b
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=Mn_lo_b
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=Mp_force_lo_b
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Mn_force_lo_b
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
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=Mp_hold_l_b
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=Mn_hold_l_b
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
C {sky130_fd_pr/pfet_01v8.sym} 400 1550 0 0 {name=Mp_hold_l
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
C {sky130_fd_pr/nfet_01v8.sym} 400 1650 0 0 {name=Mn_hold_l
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
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mp_force_lo1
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
C {sky130_fd_pr/pfet_01v8.sym} 260 1100 0 0 {name=Mp_force_lo2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 1210 0 0 {name=Mn_force_lo1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=Mn_force_lo2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1150 0 0 {name=Mp_pd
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -1050 0 0 {name=Mn_pd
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
C {devices/capa.sym} 160 -580 0 0 {name=Cw_pd_l m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 160 -130 0 0 {name=Cw_rst_l_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 160 320 0 0 {name=Cw_hi_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 160 770 0 0 {name=Cw_lo m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 380 1220 0 0 {name=Cw_force_lo m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 160 1670 0 0 {name=Cw_hold_l_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
N -400 -1400 -340 -1400 {}
N -400 -1360 -340 -1360 {}
N -400 -1320 -340 -1320 {}
N -300 -1250 800 -1250 {}
N -300 -950 800 -950 {}
N 20 -1180 20 -1250 {}
N 20 -1120 20 -1080 {}
N 20 -1020 20 -950 {}
N 20 -1150 40 -1150 {}
N 40 -1150 40 -1180 {}
N 40 -1180 20 -1180 {}
N 20 -1050 40 -1050 {}
N 40 -1050 40 -1020 {}
N 40 -1020 20 -1020 {}
N -20 -1150 -40 -1150 {}
N -40 -1150 -40 -1050 {}
N -40 -1050 -20 -1050 {}
N -400 -1100 -40 -1100 {}
N 20 -1100 900 -1100 {}
N -300 -800 800 -800 {}
N -300 -500 800 -500 {}
N 20 -730 20 -800 {}
N 20 -670 20 -630 {}
N 20 -570 20 -500 {}
N 20 -700 40 -700 {}
N 40 -700 40 -730 {}
N 40 -730 20 -730 {}
N 20 -600 40 -600 {}
N 40 -600 40 -570 {}
N 40 -570 20 -570 {}
N -20 -700 -40 -700 {}
N -40 -700 -40 -600 {}
N -40 -600 -20 -600 {}
N 420 -730 420 -800 {}
N 420 -670 420 -630 {}
N 420 -570 420 -500 {}
N 420 -700 440 -700 {}
N 440 -700 440 -730 {}
N 440 -730 420 -730 {}
N 420 -600 440 -600 {}
N 440 -600 440 -570 {}
N 440 -570 420 -570 {}
N 380 -700 360 -700 {}
N 360 -700 360 -600 {}
N 360 -600 380 -600 {}
N -240 -650 -40 -650 {}
N 20 -650 360 -650 {}
N 160 -610 160 -650 {}
N 160 -550 160 -500 {}
N 840 -550 900 -550 {}
N 420 -650 900 -650 {}
N -300 -350 800 -350 {}
N -300 -50 800 -50 {}
N 20 -280 20 -350 {}
N 20 -220 20 -180 {}
N 20 -120 20 -50 {}
N 20 -250 40 -250 {}
N 40 -250 40 -280 {}
N 40 -280 20 -280 {}
N 20 -150 40 -150 {}
N 40 -150 40 -120 {}
N 40 -120 20 -120 {}
N -20 -250 -40 -250 {}
N -40 -250 -40 -150 {}
N -40 -150 -20 -150 {}
N 420 -280 420 -350 {}
N 420 -220 420 -180 {}
N 420 -120 420 -50 {}
N 420 -250 440 -250 {}
N 440 -250 440 -280 {}
N 440 -280 420 -280 {}
N 420 -150 440 -150 {}
N 440 -150 440 -120 {}
N 440 -120 420 -120 {}
N 380 -250 360 -250 {}
N 360 -250 360 -150 {}
N 360 -150 380 -150 {}
N -400 -200 -40 -200 {}
N 20 -200 360 -200 {}
N 160 -160 160 -200 {}
N 160 -100 160 -50 {}
N 420 -200 900 -200 {}
N -300 100 800 100 {}
N -300 400 800 400 {}
N 20 170 20 100 {}
N 20 230 20 270 {}
N 20 330 20 400 {}
N 20 200 40 200 {}
N 40 200 40 170 {}
N 40 170 20 170 {}
N 20 300 40 300 {}
N 40 300 40 330 {}
N 40 330 20 330 {}
N -20 200 -40 200 {}
N -40 200 -40 300 {}
N -40 300 -20 300 {}
N 420 230 420 270 {}
N 420 330 420 400 {}
N 420 200 440 200 {}
N 440 200 440 170 {}
N 440 170 420 170 {}
N 420 300 440 300 {}
N 440 300 440 330 {}
N 440 330 420 330 {}
N 380 200 360 200 {}
N 360 200 360 300 {}
N 360 300 380 300 {}
N -400 250 -40 250 {}
N 20 250 360 250 {}
N 160 290 160 250 {}
N 160 350 160 400 {}
N 840 350 900 350 {}
N 420 250 580 250 {}
N 580 250 900 250 {}
N -300 550 800 550 {}
N -300 850 800 850 {}
N 20 680 20 720 {}
N 20 780 20 850 {}
N 20 650 40 650 {}
N 40 650 40 620 {}
N 40 620 20 620 {}
N 20 750 40 750 {}
N 40 750 40 780 {}
N 40 780 20 780 {}
N -20 650 -40 650 {}
N -40 650 -40 750 {}
N -40 750 -20 750 {}
N 420 680 420 720 {}
N 420 780 420 850 {}
N 420 650 440 650 {}
N 440 650 440 620 {}
N 440 620 420 620 {}
N 420 750 440 750 {}
N 440 750 440 780 {}
N 440 780 420 780 {}
N 380 650 360 650 {}
N 360 650 360 750 {}
N 360 750 380 750 {}
N -240 700 -40 700 {}
N 20 700 260 700 {}
N 160 740 160 700 {}
N 160 800 160 850 {}
N 840 800 900 800 {}
N 420 700 580 700 {}
N 580 700 900 700 {}
N -300 1450 800 1450 {}
N -300 1750 800 1750 {}
N 20 1520 20 1450 {}
N 20 1580 20 1620 {}
N 20 1680 20 1750 {}
N 20 1550 40 1550 {}
N 40 1550 40 1520 {}
N 40 1520 20 1520 {}
N 20 1650 40 1650 {}
N 40 1650 40 1680 {}
N 40 1680 20 1680 {}
N -20 1550 -40 1550 {}
N -40 1550 -40 1650 {}
N -40 1650 -20 1650 {}
N 420 1520 420 1450 {}
N 420 1580 420 1620 {}
N 420 1680 420 1750 {}
N 420 1550 440 1550 {}
N 440 1550 440 1520 {}
N 440 1520 420 1520 {}
N 420 1650 440 1650 {}
N 440 1650 440 1680 {}
N 440 1680 420 1680 {}
N 380 1550 360 1550 {}
N 360 1550 360 1650 {}
N 360 1650 380 1650 {}
N -400 1600 -40 1600 {}
N 20 1600 360 1600 {}
N 160 1640 160 1600 {}
N 160 1700 160 1750 {}
N 420 1600 900 1600 {}
N -300 1000 800 1000 {}
N -300 1380 800 1380 {}
N 20 1070 20 1000 {}
N 20 1100 40 1100 {}
N 40 1100 40 1070 {}
N 40 1070 20 1070 {}
N 280 1070 280 1000 {}
N 280 1100 300 1100 {}
N 300 1100 300 1070 {}
N 300 1070 280 1070 {}
N 20 1130 20 1150 {}
N 20 1150 280 1150 {}
N 280 1150 280 1130 {}
N 120 1180 120 1150 {}
N 120 1240 120 1270 {}
N 120 1330 120 1380 {}
N 120 1210 150 1210 {}
N 120 1300 150 1300 {}
N -20 1100 -40 1100 {}
N -40 1100 -40 1210 {}
N -240 1210 -40 1210 {}
N 40 1210 80 1210 {}
C {devices/lab_pin.sym} 40 1210 0 0 {name=l31b sig_type=std_logic lab=rst_l_b}
N 80 1300 -240 1300 {}
N 240 1100 220 1100 {}
N 620 1130 620 1170 {}
N 620 1230 620 1380 {}
N 620 1100 640 1100 {}
N 640 1100 640 1070 {}
N 640 1070 620 1070 {}
N 620 1200 640 1200 {}
N 640 1200 640 1230 {}
N 640 1230 620 1230 {}
N 580 1100 560 1100 {}
N 560 1100 560 1200 {}
N 560 1200 580 1200 {}
N 280 1150 560 1150 {}
N 380 1190 380 1150 {}
N 380 1250 380 1380 {}
N 840 1330 900 1330 {}
N 620 1150 780 1150 {}
N 780 1150 900 1150 {}
C {devices/lab_pin.sym} -340 -1400 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -340 -1360 0 1 {name=l2 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -340 -1320 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -300 -1250 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -300 -950 0 0 {name=l5 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -300 -800 0 0 {name=l6 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -300 -500 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -240 -650 0 0 {name=l8 sig_type=std_logic lab=ana_en}
C {devices/lab_wire.sym} 220 -650 0 0 {name=l9 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} 840 -550 0 0 {name=l10 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} -300 -350 0 0 {name=l11 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -300 -50 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 220 -200 0 0 {name=l13 sig_type=std_logic lab=rst_l_b}
C {devices/lab_pin.sym} -300 100 0 0 {name=l14 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -300 400 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 220 250 0 0 {name=l16 sig_type=std_logic lab=hi_b_l}
C {devices/lab_pin.sym} 840 350 0 0 {name=l17 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} -300 550 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -300 850 0 0 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -240 700 0 0 {name=l20 sig_type=std_logic lab=rng_hi}
C {devices/lab_wire.sym} 220 700 0 0 {name=l21 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 840 800 0 0 {name=l22 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} -300 1450 0 0 {name=l23 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -300 1750 0 0 {name=l24 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 220 1600 0 0 {name=l25 sig_type=std_logic lab=hold_l_b}
C {devices/lab_pin.sym} -300 1000 0 0 {name=l26 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -300 1380 0 0 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 120 1255 3 0 {name=l28 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 150 1210 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 150 1300 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -240 1210 0 0 {name=l31 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} -240 1300 0 0 {name=l32 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l33 sig_type=std_logic lab=rst_l_b}
C {devices/lab_wire.sym} 440 1150 0 0 {name=l34 sig_type=std_logic lab=force_lo_l}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l35 sig_type=std_logic lab=force_lo}
T {lvt: 2.5 uA at 0.55 V, ss, 0 C} 60 -1210 0 0 0.2 0.2 {}
T {gate swings to VDDL, minimum} 60 -990 0 0 0.2 0.2 {}
T {The input swings to VDDL, so the lvt PMOS is fully off} 240 -1170 0 0 0.2 0.2 {}
T {while ana_en is high. The n-well of this PMOS is on VDDA,} 240 -1150 0 0 0.2 0.2 {}
T {apart from the VDDL n-wells.} 240 -1130 0 0 0.2 0.2 {}
T {hold_l drives the OTA output clamp from VDDL. Driven from VDDA,} 60 1790 0 0 0.2 0.2 {}
T {OUT sat 60 mV below VSSA at slow_cold with 1 uA.} 60 1810 0 0 0.2 0.2 {}
T {force_lo = not(rng_hi and not fb_rst): the low-range network is switched in} -380 940 0 0 0.2 0.2 {}
T {in the low range and in parallel during every reset} -380 960 0 0 0.2 0.2 {}
T {NAND pull-ups, L=0.35 for leakage} 300 1040 0 0 0.2 0.2 {}
T {series pair, twice} 160 1300 0 0 0.2 0.2 {}
T {rng_hi at the bottom, so the middle node} -380 1400 0 0 0.2 0.2 {}
T {is never left floating below VSSA} -380 1420 0 0 0.2 0.2 {}
T {the inverter width} 160 1320 0 0 0.2 0.2 {}
T {tia_ctrl: level shifting and decoding of the sequencer outputs} -400 -1560 0 0 0.4 0.4 {}
T {Every VDDL inverter is 2/0.35 over 1/0.15. The PMOS use L=0.35 because L=0.15 leaks 30 nA/um at 1.95 V and 70 C,} -400 -1500 0 0 0.2 0.2 {}
T {and still give 35 uA/um at ss. The minimum NMOS charges 50 fF in 3 ns.} -400 -1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=Mvn_l
W=0.42
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -700 0 0 {name=Mvn_a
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -560 0 0 {name=Cvn W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=Mvp_l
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=Mvp_a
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -110 0 0 {name=Cvp W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=Mp_hi_b_a
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mn_hi_b_a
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Mp_force_lo_lb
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mn_force_lo_lb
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1100 0 0 {name=Mp_force_lo
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=Mn_force_lo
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1550 0 0 {name=Mp_hold_a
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 1650 0 0 {name=Mn_hold_a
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
C {devices/opin.sym} 1500 1600 0 0 {name=p_hold_a lab=hold_a}
C {devices/lab_pin.sym} 420 170 0 0 {name=lr1 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 620 0 0 {name=lr2 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 420 620 0 0 {name=lr3 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 620 1070 0 0 {name=lr4 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 360 700 0 0 {name=lr5 sig_type=std_logic lab=hi_b_l}
C {devices/lab_pin.sym} 1220 -760 0 0 {name=lr6 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1420 -760 0 0 {name=lr7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 -700 0 1 {name=lr8 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1140 -700 0 0 {name=lr9 sig_type=std_logic lab=hold_l}
C {devices/lab_pin.sym} 1600 -620 0 1 {name=lr10 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=lr11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=lr12 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1420 -310 0 0 {name=lr13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1460 -250 0 1 {name=lr14 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=lr15 sig_type=std_logic lab=rst_l}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=lr16 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1320 -50 0 0 {name=lr17 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 250 0 0 {name=lr18 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 1320 250 0 1 {name=lr19 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 1220 140 0 0 {name=lr20 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 360 0 0 {name=lr21 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=lr22 sig_type=std_logic lab=force_lo_l}
C {devices/lab_pin.sym} 1320 1150 0 1 {name=lr23 sig_type=std_logic lab=force_lo_lb}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=lr24 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1220 1260 0 0 {name=lr25 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=lr26 sig_type=std_logic lab=force_lo_lb}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=lr27 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=lr28 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1520 1260 0 0 {name=lr29 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=lr30 sig_type=std_logic lab=hold_l_b}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=lr31 sig_type=std_logic lab=hold_a}
C {devices/lab_pin.sym} 1220 1490 0 0 {name=lr32 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 1710 0 0 {name=lr33 sig_type=std_logic lab=VSSA}
N 1220 -700 1240 -700 {}
N 1240 -700 1240 -730 {}
N 1240 -730 1220 -730 {}
N 1220 -730 1220 -760 {}
N 1420 -730 1420 -760 {}
N 1420 -700 1460 -700 {}
N 1180 -700 1140 -700 {}
N 1380 -700 1340 -700 {}
N 1340 -700 1340 -780 {}
N 1340 -780 1140 -780 {}
N 1140 -780 1140 -700 {}
N 1220 -670 1220 -620 {}
N 1420 -670 1420 -620 {}
N 1220 -620 1600 -620 {}
N 1320 -590 1320 -620 {}
N 1320 -530 1320 -500 {}
N 1220 -250 1240 -250 {}
N 1240 -250 1240 -280 {}
N 1240 -280 1220 -280 {}
N 1220 -280 1220 -310 {}
N 1420 -280 1420 -310 {}
N 1420 -250 1460 -250 {}
N 1180 -250 1140 -250 {}
N 1380 -250 1340 -250 {}
N 1340 -250 1340 -330 {}
N 1340 -330 1140 -330 {}
N 1140 -330 1140 -250 {}
N 1220 -220 1220 -170 {}
N 1420 -220 1420 -170 {}
N 1220 -170 1600 -170 {}
N 1320 -140 1320 -170 {}
N 1320 -80 1320 -50 {}
N 1220 200 1240 200 {}
N 1240 200 1240 170 {}
N 1240 170 1220 170 {}
N 1220 300 1240 300 {}
N 1240 300 1240 330 {}
N 1240 330 1220 330 {}
N 1180 200 1160 200 {}
N 1160 200 1160 300 {}
N 1160 300 1180 300 {}
N 1220 230 1220 270 {}
N 1080 250 1160 250 {}
N 1220 250 1320 250 {}
N 1220 170 1220 140 {}
N 1220 330 1220 360 {}
N 1220 1100 1240 1100 {}
N 1240 1100 1240 1070 {}
N 1240 1070 1220 1070 {}
N 1220 1200 1240 1200 {}
N 1240 1200 1240 1230 {}
N 1240 1230 1220 1230 {}
N 1180 1100 1160 1100 {}
N 1160 1100 1160 1200 {}
N 1160 1200 1180 1200 {}
N 1220 1130 1220 1170 {}
N 1080 1150 1160 1150 {}
N 1220 1150 1320 1150 {}
N 1220 1070 1220 1040 {}
N 1220 1230 1220 1260 {}
N 1520 1100 1540 1100 {}
N 1540 1100 1540 1070 {}
N 1540 1070 1520 1070 {}
N 1520 1200 1540 1200 {}
N 1540 1200 1540 1230 {}
N 1540 1230 1520 1230 {}
N 1480 1100 1460 1100 {}
N 1460 1100 1460 1200 {}
N 1460 1200 1480 1200 {}
N 1520 1130 1520 1170 {}
N 1380 1150 1460 1150 {}
N 1520 1150 1620 1150 {}
N 1520 1070 1520 1040 {}
N 1520 1230 1520 1260 {}
N 1220 1550 1240 1550 {}
N 1240 1550 1240 1520 {}
N 1240 1520 1220 1520 {}
N 1220 1650 1240 1650 {}
N 1240 1650 1240 1680 {}
N 1240 1680 1220 1680 {}
N 1180 1550 1160 1550 {}
N 1160 1550 1160 1650 {}
N 1160 1650 1180 1650 {}
N 1220 1580 1220 1620 {}
N 1080 1600 1160 1600 {}
N 1220 1600 1320 1600 {}
N 1220 1520 1220 1490 {}
N 1220 1680 1220 1710 {}
T {Switched rails for the range-switch gates. In sleep and for the first cycles of a wake the clamps sink} 1040 -900 0 0 0.2 0.2 {}
T {the photocurrent, so IN, FH, FL and OUT sit below VSSA. vn then sits at VDDA and drives the NMOS gates,} 1040 -880 0 0 0.2 0.2 {}
T {and it moves to VDDL when hold falls and the OTA lifts those nodes. vp drives the PMOS off level the same way,} 1040 -860 0 0 0.2 0.2 {}
T {switched by the reset, because FH follows IN until the reset loop has brought IN up to VCM.} 1040 -840 0 0 0.2 0.2 {}
T {L=0.5 for leakage from VDDL} 1260 -760 0 0 0.2 0.2 {}
T {200 fF holds the rail against the drivers' edges} 1060 -520 0 0 0.2 0.2 {}
T {lvt with its well on vp: conducts with vp at VDDA} 1260 150 0 0 0.2 0.2 {}
T {drives the 24 um force switch} 1560 1050 0 0 0.2 0.2 {}
T {hold at VDDA for the output clamps, whose drains sit below VSSA in sleep} 1260 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 620 0 0 {name=Mn_lo_up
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=Mn_hi_b_up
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 1060 0 0 {name=Mn_force_lo_up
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
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=Mn_hi_up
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
C {sky130_fd_pr/nfet_01v8.sym} 560 620 0 0 {name=Mn_lo_b_up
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
C {sky130_fd_pr/nfet_01v8.sym} 760 1070 0 0 {name=Mn_force_lo_b_up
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
C {devices/lab_pin.sym} 260 570 0 0 {name=lu1 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 190 620 0 0 {name=lu2 sig_type=std_logic lab=hi_b_l}
C {devices/lab_pin.sym} 290 620 0 1 {name=lu3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1320 110 0 0 {name=lu4 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1250 160 0 0 {name=lu5 sig_type=std_logic lab=hi_b_l}
C {devices/lab_pin.sym} 1350 160 0 1 {name=lu6 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=lu7 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1550 1060 0 0 {name=lu8 sig_type=std_logic lab=force_lo_l}
C {devices/lab_pin.sym} 1650 1060 0 1 {name=lu9 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 580 110 0 0 {name=lu10 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 510 160 0 0 {name=lu11 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 610 160 0 1 {name=lu12 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 580 570 0 0 {name=lu13 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 510 620 0 0 {name=lu14 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 610 620 0 1 {name=lu15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 780 1020 0 0 {name=lu16 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 710 1070 0 0 {name=lu17 sig_type=std_logic lab=force_lo_lb}
C {devices/lab_pin.sym} 810 1070 0 1 {name=lu18 sig_type=std_logic lab=VSSA}
N 260 590 260 570 {}
N 220 620 190 620 {}
N 260 620 290 620 {}
N 260 650 260 700 {}
N 1320 130 1320 110 {}
N 1280 160 1250 160 {}
N 1320 160 1350 160 {}
N 1320 190 1320 250 {}
N 1620 1030 1620 1010 {}
N 1580 1060 1550 1060 {}
N 1620 1060 1650 1060 {}
N 1620 1090 1620 1150 {}
N 580 130 580 110 {}
N 540 160 510 160 {}
N 580 160 610 160 {}
N 580 190 580 250 {}
N 580 590 580 570 {}
N 540 620 510 620 {}
N 580 620 610 620 {}
N 580 650 580 700 {}
N 780 1040 780 1020 {}
N 740 1070 710 1070 {}
N 780 1070 810 1070 {}
N 780 1100 780 1150 {}
T {NMOS pull-ups lift the range lines while their rail sits at VDDA, where an lvt PMOS of L=1} 1040 -800 0 0 0.2 0.2 {}
T {is slow. The PMOS are L=1 because at L=0.35 they leak 0.9 uA from VDDL at fs_hot with the rail at VDDL.} 1040 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=Mvn_s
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
C {devices/lab_pin.sym} 1020 -760 0 0 {name=lw1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 950 -700 0 0 {name=lw2 sig_type=std_logic lab=rst_l}
N 1020 -700 1040 -700 {}
N 1040 -700 1040 -730 {}
N 1040 -730 1020 -730 {}
N 1020 -730 1020 -760 {}
N 980 -700 950 -700 {}
N 1020 -670 1020 -620 {}
N 1020 -620 1220 -620 {}
T {Mvn_l, 0.42/8 into 1 pF, ramps vn over about 3 us after hold falls, so the range lines reach VDDL} 1040 -960 0 0 0.2 0.2 {}
T {only after the OTA has lifted OUT and FL above VSSA. Mvn_s holds vn stiff once the reset ends.} 1040 -940 0 0 0.2 0.2 {}
