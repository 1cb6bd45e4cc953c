v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 500 0 1 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -400 400 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 440 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} 3040 -40 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 -200 0 0 {name=p_vbn1 lab=vbn1}
C {devices/ipin.sym} -400 -20 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 -140 0 0 {name=p_en_l lab=en_l}
C {devices/ipin.sym} -400 -80 0 0 {name=p_pd_l lab=pd_l}
C {devices/ipin.sym} -400 100 0 0 {name=p_rst_l lab=rst_l}
C {devices/ipin.sym} -400 40 0 0 {name=p_hold lab=hold}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1A
W=20
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MN1B
W=20
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 300 0 0 {name=MN2A
W=20
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 300 0 0 {name=MN2B
W=20
L=4
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP1A
W=49.7
L=6
nf=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP1B
W=49.7
L=6
nf=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -300 0 0 {name=MP2A
W=50
L=6
nf=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -300 0 0 {name=MP2B
W=50
L=6
nf=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -110 0 0 {name=MR1A
W=0.42
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -230 2 1 {name=MR1B
W=0.42
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -110 0 0 {name=MR2A
W=0.42
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -230 2 1 {name=MR2B
W=0.42
L=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 230 0 0 {name=MQN1A
W=20
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 380 0 0 {name=MQS
W=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -300 0 0 {name=MQP1A
W=50
L=6
nf=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -130 2 1 {name=MQW
W=0.42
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 230 0 0 {name=MQN2A
W=20
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 230 0 0 {name=MQN2B
W=20
L=4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 230 0 0 {name=MQN1B
W=20
L=4
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MQP2A
W=50
L=6
nf=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -300 0 0 {name=MQP2B
W=50
L=6
nf=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -300 0 0 {name=MQP1B
W=50
L=6
nf=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -500 0 0 {name=MH3
W=96
L=0.35
nf=12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 -500 0 0 {name=MH4
W=16
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -300 0 0 {name=MP3
W=144
L=1.5
nf=12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 -300 0 0 {name=MP4
W=24
L=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2450 300 0 0 {name=MN4
W=3.4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 300 0 0 {name=MN3
W=24
L=0.5
nf=6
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -150 0 0 {name=CC1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -500 0 0 {name=MC1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2030 -500 0 0 {name=MC4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 420 0 0 {name=MC2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 300 0 0 {name=MC3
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
C {devices/capa.sym} 330 100 0 0 {name=Cw_d1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 760 150 0 0 {name=Cw_d2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 800 -330 0 0 {name=Cw_cm m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2560 150 2 0 {name=Cw_ng m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 3000 50 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -250 340 2 0 {name=Cw_inp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -150 340 2 0 {name=Cw_inn m=1 value=5f footprint=1206 device="ceramic capacitor"}
N -400 -600 2980 -600 {}
N -400 500 2980 500 {}
N -400 -200 -340 -200 {}
N -400 -140 -340 -140 {}
N -400 -80 -340 -80 {}
N -400 -20 -340 -20 {}
N -400 40 -340 40 {}
N -400 100 -340 100 {}
N 20 330 20 500 {}
N 20 300 50 300 {}
N 50 300 50 400 {}
N -20 300 -40 300 {}
N 220 330 220 500 {}
N 220 300 250 300 {}
N 250 300 250 400 {}
N 180 300 160 300 {}
N 470 330 470 500 {}
N 470 300 500 300 {}
N 500 300 500 440 {}
N 430 300 410 300 {}
N 670 330 670 500 {}
N 670 300 700 300 {}
N 700 300 700 440 {}
N 630 300 610 300 {}
N -400 400 250 400 {}
N -400 440 700 440 {}
N 20 -330 20 -600 {}
N -20 -300 -40 -300 {}
N -40 -300 -40 -400 {}
N 220 -330 220 -600 {}
N 180 -300 160 -300 {}
N 160 -300 160 -400 {}
N 470 -330 470 -600 {}
N 430 -300 410 -300 {}
N 410 -300 410 -400 {}
N 670 -330 670 -600 {}
N 630 -300 610 -300 {}
N 610 -300 610 -400 {}
N 20 -270 20 270 {}
N 220 -270 220 270 {}
N 470 -270 470 270 {}
N 670 -270 670 270 {}
N 20 -300 50 -300 {}
N 50 -300 50 -250 {}
N 50 -250 20 -250 {}
N 470 -300 500 -300 {}
N 500 -300 500 -250 {}
N 500 -250 470 -250 {}
N 220 -300 250 -300 {}
N 670 -300 700 -300 {}
N -40 -400 160 -400 {}
N 160 -400 410 -400 {}
N 410 -400 610 -400 {}
N 610 -400 2220 -400 {}
N 20 0 220 0 {}
N 220 0 2650 0 {}
N 470 50 670 50 {}
N 670 50 2400 50 {}
N 330 70 330 0 {}
N 760 120 760 50 {}
N 920 -260 920 -400 {}
N 920 -200 920 -140 {}
N 920 -80 920 0 {}
N 880 -230 860 -230 {}
N 860 -230 860 -110 {}
N 860 -110 880 -110 {}
N 860 -170 920 -170 {}
N 920 -230 950 -230 {}
N 950 -230 950 -110 {}
N 950 -110 920 -110 {}
N 950 -170 920 -170 {}
N 1080 -260 1080 -400 {}
N 1080 -200 1080 -140 {}
N 1080 -80 1080 50 {}
N 1040 -230 1020 -230 {}
N 1020 -230 1020 -110 {}
N 1020 -110 1040 -110 {}
N 1020 -170 1080 -170 {}
N 1080 -230 1110 -230 {}
N 1110 -230 1110 -110 {}
N 1110 -110 1080 -110 {}
N 1110 -170 1080 -170 {}
N 800 -360 800 -400 {}
N 1270 -330 1270 -600 {}
N 1270 -270 1270 200 {}
N 1230 -300 1210 -300 {}
N 1210 -300 1210 -240 {}
N 1210 -240 1270 -240 {}
N 1270 -300 1300 -300 {}
N 1300 -300 1300 -240 {}
N 1300 -240 1270 -240 {}
N 1270 260 1270 350 {}
N 1230 230 1210 230 {}
N 1270 230 1300 230 {}
N 1270 410 1270 500 {}
N 1270 380 1290 380 {}
N 1290 380 1290 410 {}
N 1290 410 1270 410 {}
N 1230 380 1210 380 {}
N 1400 -100 1400 -80 {}
N 1400 -80 1270 -80 {}
N 1400 -160 1400 -400 {}
N 1360 -130 1340 -130 {}
N 1400 -130 1430 -130 {}
N 2050 -530 2050 -600 {}
N 2050 -500 2070 -500 {}
N 2070 -500 2070 -530 {}
N 2070 -530 2050 -530 {}
N 2010 -500 1990 -500 {}
N 2050 -470 2050 -430 {}
N 2220 -530 2220 -600 {}
N 2220 -470 2220 -400 {}
N 2220 -500 2240 -500 {}
N 2240 -500 2240 -530 {}
N 2240 -530 2220 -530 {}
N 2180 -500 2160 -500 {}
N 2470 -530 2470 -600 {}
N 2470 -500 2490 -500 {}
N 2490 -500 2490 -530 {}
N 2490 -530 2470 -530 {}
N 2430 -500 2410 -500 {}
N 2470 -470 2470 -330 {}
N 2720 -530 2720 -600 {}
N 2720 -500 2740 -500 {}
N 2740 -500 2740 -530 {}
N 2740 -530 2720 -530 {}
N 2680 -500 2660 -500 {}
N 2720 -470 2720 -330 {}
N 2470 -270 2470 270 {}
N 2720 -270 2720 270 {}
N 2400 50 2400 -300 {}
N 2400 -300 2430 -300 {}
N 2650 0 2650 -300 {}
N 2650 -300 2680 -300 {}
N 2470 -300 2500 -300 {}
N 2720 -300 2750 -300 {}
N 2430 300 2410 300 {}
N 2410 300 2410 240 {}
N 2410 240 2470 240 {}
N 2470 200 2660 200 {}
N 2660 200 2660 300 {}
N 2660 300 2680 300 {}
N 2470 330 2470 500 {}
N 2470 300 2490 300 {}
N 2490 300 2490 330 {}
N 2490 330 2470 330 {}
N 2720 330 2720 500 {}
N 2720 300 2740 300 {}
N 2740 300 2740 330 {}
N 2740 330 2720 330 {}
N 2600 -120 2600 -100 {}
N 2600 -100 2650 -100 {}
N 2600 -180 2600 -200 {}
N 2600 -200 2720 -200 {}
N 2720 -40 3040 -40 {}
N 2570 390 2570 200 {}
N 2570 450 2570 500 {}
N 2570 420 2590 420 {}
N 2590 420 2590 450 {}
N 2590 450 2570 450 {}
N 2530 420 2510 420 {}
N 2900 270 2900 -40 {}
N 2900 330 2900 500 {}
N 2900 300 2920 300 {}
N 2920 300 2920 330 {}
N 2920 330 2900 330 {}
N 2860 300 2840 300 {}
N 2560 180 2560 200 {}
N 3000 20 3000 -40 {}
N -250 370 -250 400 {}
N -150 370 -150 440 {}
N 1620 260 1620 320 {}
N 1580 230 1560 230 {}
N 1620 230 1650 230 {}
N 1770 260 1770 320 {}
N 1730 230 1710 230 {}
N 1770 230 1800 230 {}
N 1920 260 1920 320 {}
N 1880 230 1860 230 {}
N 1920 230 1950 230 {}
N 1620 -330 1620 -600 {}
N 1620 -270 1620 200 {}
N 1580 -300 1560 -300 {}
N 1560 -300 1560 -240 {}
N 1560 -240 1620 -240 {}
N 1620 -300 1650 -300 {}
N 1650 -300 1650 -240 {}
N 1650 -240 1620 -240 {}
N 1770 -330 1770 -600 {}
N 1770 -270 1770 200 {}
N 1730 -300 1710 -300 {}
N 1710 -300 1710 -240 {}
N 1710 -240 1770 -240 {}
N 1770 -300 1800 -300 {}
N 1800 -300 1800 -240 {}
N 1800 -240 1770 -240 {}
N 1920 -330 1920 -600 {}
N 1920 -270 1920 200 {}
N 1880 -300 1860 -300 {}
N 1860 -300 1860 -240 {}
N 1860 -240 1920 -240 {}
N 1920 -300 1950 -300 {}
N 1950 -300 1950 -240 {}
N 1950 -240 1920 -240 {}
N 1270 150 1620 150 {}
N 1270 320 1620 320 {}
N 1620 150 1770 150 {}
N 1620 320 1770 320 {}
N 1770 150 1920 150 {}
N 1770 320 1920 320 {}
C {devices/lab_pin.sym} -340 -200 0 1 {name=l1 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} -340 -140 0 1 {name=l2 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} -340 -80 0 1 {name=l3 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} -340 -20 0 1 {name=l4 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -340 40 0 1 {name=l5 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -340 100 0 1 {name=l6 sig_type=std_logic lab=rst_l}
C {devices/lab_pin.sym} -40 300 0 0 {name=l7 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 160 300 0 0 {name=l8 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 410 300 0 0 {name=l9 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 610 300 0 0 {name=l10 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 250 -300 0 1 {name=l11 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l12 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 300 -400 0 0 {name=l13 sig_type=std_logic lab=cm}
C {devices/lab_wire.sym} 120 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 560 50 0 0 {name=l15 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 330 130 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 760 180 0 0 {name=l17 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 890 -170 0 0 {name=l18 sig_type=std_logic lab=m1}
C {devices/lab_wire.sym} 1050 -170 0 0 {name=l19 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l20 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1270 -160 3 0 {name=l21 sig_type=std_logic lab=xr}
C {devices/lab_wire.sym} 1270 305 3 0 {name=l22 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1210 230 0 0 {name=l23 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l24 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1210 380 0 0 {name=l25 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=l26 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1430 -130 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1990 -500 0 0 {name=l120 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 2050 -430 0 1 {name=l121 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 2160 -500 0 0 {name=l28 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 2410 -500 0 0 {name=l29 sig_type=std_logic lab=pd_l}
C {devices/lab_wire.sym} 2470 -400 3 0 {name=l30 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 2660 -500 0 0 {name=l31 sig_type=std_logic lab=pd_l}
C {devices/lab_wire.sym} 2720 -400 3 0 {name=l32 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2500 -300 0 1 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2750 -300 0 1 {name=l34 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 2470 120 3 0 {name=l35 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2510 420 0 0 {name=l36 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l37 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2560 120 0 0 {name=l38 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3000 80 0 0 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -250 310 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -150 310 0 0 {name=l41 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l100 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 1650 230 0 1 {name=l101 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1710 230 0 0 {name=l102 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l103 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1860 230 0 0 {name=l104 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 1950 230 0 1 {name=l105 sig_type=std_logic lab=inp}
T {Input pair: bulk-driven, gate-biased from vbn1, no tail} -40 560 0 0 0.25 0.25 {}
T {80 um2 per unit, two units} 60 240 0 0 0.2 0.2 {}
T {a side for ABBA and 1/f} 60 260 0 0 0.2 0.2 {}
T {0.2 uA per unit} 260 240 0 0 0.2 0.2 {}
T {at VCM 0.2 V} 260 260 0 0 0.2 0.2 {}
T {L=4 for ro} 510 240 0 0 0.2 0.2 {}
T {and matching} 510 260 0 0 0.2 0.2 {}
T {p-well per unit in} 710 240 0 0 0.2 0.2 {}
T {one deep n-well} 710 260 0 0 0.2 0.2 {}
T {Loads: gate on cm, body split between d1 and d2} -40 -700 0 0 0.25 0.25 {}
T {0.2 uA. W/L 8.3 centres d1, d2} 60 -260 0 0 0.2 0.2 {}
T {between the pair and load floors,} 60 -240 0 0 0.2 0.2 {}
T {L=6 for ro and loop gain} 60 -220 0 0 0.2 0.2 {}
T {body on the} 260 -260 0 0 0.2 0.2 {}
T {other drain} 260 -240 0 0 0.2 0.2 {}
T {W 49.7 on both d1 loads:} 260 -220 0 0 0.2 0.2 {}
T {0.9 mV of offset centres} 260 -200 0 0 0.2 0.2 {}
T {the reset capture} 260 -180 0 0 0.2 0.2 {}
T {matches MP1A, leaves 15 mV} 510 -260 0 0 0.2 0.2 {}
T {over 4 kT/q on pair and load} 510 -240 0 0 0.2 0.2 {}
T {at sf_cold and fs_hot} 510 -220 0 0 0.2 0.2 {}
T {body on the} 710 -260 0 0 0.2 0.2 {}
T {other drain} 710 -240 0 0 0.2 0.2 {}
T {Pseudo-resistors from each drain to cm: above 100 GOhm,} 880 -560 0 0 0.25 0.25 {}
T {so the replica through MQW sets the DC of cm} 880 -530 0 0 0.25 0.25 {}
T {back-to-back} 960 -310 0 0 0.2 0.2 {}
T {with MR1A} 960 -290 0 0 0.2 0.2 {}
T {L=4: above} 960 -60 0 0 0.2 0.2 {}
T {100 GOhm at tt} 960 -40 0 0 0.2 0.2 {}
T {back-to-back} 1120 -310 0 0 0.2 0.2 {}
T {with MR2A} 1120 -290 0 0 0.2 0.2 {}
T {matches MR1A} 1120 -60 0 0 0.2 0.2 {}
T {Replica: four input units and four loads, holds cm at the loads' bias} 1160 590 0 0 0.25 0.25 {}
T {whenever the OTA is enabled} 1160 620 0 0 0.25 0.25 {}
T {load unit,} 1310 -260 0 0 0.2 0.2 {}
T {B2G diode} 1310 -240 0 0 0.2 0.2 {}
T {two units on each input,} 1310 160 0 0 0.2 0.2 {}
T {A B B A as in the pair} 1310 180 0 0 0.2 0.2 {}
T {replica on whenever enabled,} 1310 415 0 0 0.2 0.2 {}
T {so cm never rests on leakage} 1310 435 0 0 0.2 0.2 {}
T {W=4 for four units} 1310 455 0 0 0.2 0.2 {}
T {closed whenever enabled,} 1440 -100 0 0 0.2 0.2 {}
T {a few MOhm against} 1440 -80 0 0 0.2 0.2 {}
T {the pseudo-resistors} 1440 -60 0 0 0.2 0.2 {}
T {gate at 1.8 V} 2260 -530 0 0 0.2 0.2 {}
T {clamps xr to VDDA} 2090 -560 0 0 0.2 0.2 {}
T {in power-down} 2090 -540 0 0 0.2 0.2 {}
T {when enabled} 2260 -510 0 0 0.2 0.2 {}
T {Output stage: B2G PMOS, NMOS mirror, Miller cap} 2400 -700 0 0 0.25 0.25 {}
T {header, 1/6 of MH3} 2510 -560 0 0 0.2 0.2 {}
T {as MP4 is of MP3} 2510 -540 0 0 0.2 0.2 {}
T {header: sources the low range full scale} 2760 -560 0 0 0.2 0.2 {}
T {(2.4 uA at slow_cold) with margin} 2760 -540 0 0 0.2 0.2 {}
T {1/6 of MP3,} 2510 -260 0 0 0.2 0.2 {}
T {same fingers} 2510 -240 0 0 0.2 0.2 {}
T {W/L 96 gives the class-AB drive} 2760 -260 0 0 0.2 0.2 {}
T {for the low range, L=1.5 for output ro} 2760 -240 0 0 0.2 0.2 {}
T {W 3.4 trims the 1:6 for} 2510 340 0 0 0.2 0.2 {}
T {MN3's lower drain: d1 = d2} 2510 360 0 0 0.2 0.2 {}
T {6 x MN4 in fingers of 4,} 2760 340 0 0 0.2 0.2 {}
T {L=0.5 keeps the ng pole high} 2760 360 0 0 0.2 0.2 {}
T {1.5 pF: phase margin above 65 deg} 2500 -90 0 0 0.2 0.2 {}
T {in the low range at every corner} 2500 -70 0 0 0.2 0.2 {}
T {clamps need} 2660 410 0 0 0.2 0.2 {}
T {no size} 2660 430 0 0 0.2 0.2 {}
T {holds OUT at VSSA} 2940 340 0 0 0.2 0.2 {}
T {until the output} 2940 360 0 0 0.2 0.2 {}
T {stage is biased} 2940 380 0 0 0.2 0.2 {}
T {tia_ota: bulk-driven two-stage OTA with a replica-set common-mode node} -400 -860 0 0 0.4 0.4 {}
