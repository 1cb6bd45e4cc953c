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
C {devices/opin.sym} 2340 -40 0 0 {name=p_out lab=out}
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
W=45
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
W=45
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
W=45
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
W=45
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 230 0 0 {name=MQN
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -300 0 0 {name=MQP
W=45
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=MH3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -500 0 0 {name=MH4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=MP3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -300 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 300 0 0 {name=MN4
W=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MN3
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -150 0 0 {name=CC1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=MC1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 420 0 0 {name=MC2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 300 0 0 {name=MC3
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
C {devices/capa.sym} 1860 150 2 0 {name=Cw_ng m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 2300 50 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -250 340 2 0 {name=Cw_inp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -150 340 2 0 {name=Cw_inn m=1 value=5f footprint=1206 device="ceramic capacitor"}
N -400 -600 2280 -600 {}
N -400 500 2280 500 {}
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
N 610 -400 1520 -400 {}
N 20 0 220 0 {}
N 220 0 1950 0 {}
N 470 50 670 50 {}
N 670 50 1700 50 {}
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
N 1520 -530 1520 -600 {}
N 1520 -470 1520 -400 {}
N 1520 -500 1540 -500 {}
N 1540 -500 1540 -530 {}
N 1540 -530 1520 -530 {}
N 1480 -500 1460 -500 {}
N 1770 -530 1770 -600 {}
N 1770 -500 1790 -500 {}
N 1790 -500 1790 -530 {}
N 1790 -530 1770 -530 {}
N 1730 -500 1710 -500 {}
N 1770 -470 1770 -330 {}
N 2020 -530 2020 -600 {}
N 2020 -500 2040 -500 {}
N 2040 -500 2040 -530 {}
N 2040 -530 2020 -530 {}
N 1980 -500 1960 -500 {}
N 2020 -470 2020 -330 {}
N 1770 -270 1770 270 {}
N 2020 -270 2020 270 {}
N 1700 50 1700 -300 {}
N 1700 -300 1730 -300 {}
N 1950 0 1950 -300 {}
N 1950 -300 1980 -300 {}
N 1770 -300 1800 -300 {}
N 2020 -300 2050 -300 {}
N 1730 300 1710 300 {}
N 1710 300 1710 240 {}
N 1710 240 1770 240 {}
N 1770 200 1960 200 {}
N 1960 200 1960 300 {}
N 1960 300 1980 300 {}
N 1770 330 1770 500 {}
N 1770 300 1790 300 {}
N 1790 300 1790 330 {}
N 1790 330 1770 330 {}
N 2020 330 2020 500 {}
N 2020 300 2040 300 {}
N 2040 300 2040 330 {}
N 2040 330 2020 330 {}
N 1900 -120 1900 -100 {}
N 1900 -100 1950 -100 {}
N 1900 -180 1900 -200 {}
N 1900 -200 2020 -200 {}
N 2020 -40 2340 -40 {}
N 1870 390 1870 200 {}
N 1870 450 1870 500 {}
N 1870 420 1890 420 {}
N 1890 420 1890 450 {}
N 1890 450 1870 450 {}
N 1830 420 1810 420 {}
N 2200 270 2200 -40 {}
N 2200 330 2200 500 {}
N 2200 300 2220 300 {}
N 2220 300 2220 330 {}
N 2220 330 2200 330 {}
N 2160 300 2140 300 {}
N 1860 180 1860 200 {}
N 2300 20 2300 -40 {}
N -250 370 -250 400 {}
N -150 370 -150 440 {}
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
C {devices/lab_pin.sym} 1460 -500 0 0 {name=l28 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1710 -500 0 0 {name=l29 sig_type=std_logic lab=pd_l}
C {devices/lab_wire.sym} 1770 -400 3 0 {name=l30 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1960 -500 0 0 {name=l31 sig_type=std_logic lab=pd_l}
C {devices/lab_wire.sym} 2020 -400 3 0 {name=l32 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1800 -300 0 1 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2050 -300 0 1 {name=l34 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 1770 120 3 0 {name=l35 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1810 420 0 0 {name=l36 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l37 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1860 120 0 0 {name=l38 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2300 80 0 0 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -250 310 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -150 310 0 0 {name=l41 sig_type=std_logic lab=VSSA}
T {Input pair: bulk-driven, gate-biased from vbn1, no tail} -40 560 0 0 0.25 0.25 {}
T {80 um2 per unit, two units} 60 240 0 0 0.2 0.2 {}
T {a side for ABBA and 1/f} 60 260 0 0 0.2 0.2 {}
T {0.2 uA per unit} 260 240 0 0 0.2 0.2 {}
T {at VCM 0.2 V} 260 260 0 0 0.2 0.2 {}
T {L=4 for ro} 510 240 0 0 0.2 0.2 {}
T {and matching} 510 260 0 0 0.2 0.2 {}
T {p-well per unit in} 710 240 0 0 0.2 0.2 {}
T {one deep n-well} 710 260 0 0 0.2 0.2 {}
T {Loads: gate on the CMFB node, body split between d1 and d2} -40 -700 0 0 0.25 0.25 {}
T {0.2 uA. W/L 7.5 puts d1 near} 60 -260 0 0 0.2 0.2 {}
T {0.25 V at tt, L=6 for ro and} 60 -240 0 0 0.2 0.2 {}
T {low-range loop gain} 60 -220 0 0 0.2 0.2 {}
T {body on the} 260 -260 0 0 0.2 0.2 {}
T {other drain} 260 -240 0 0 0.2 0.2 {}
T {matches MP1A, leaves 4 kT/q} 510 -260 0 0 0.2 0.2 {}
T {on pair and load at} 510 -240 0 0 0.2 0.2 {}
T {sf_cold and fs_hot} 510 -220 0 0 0.2 0.2 {}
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
T {Replica half-stage: holds cm at the loads' bias} 1160 590 0 0 0.25 0.25 {}
T {whenever the OTA is enabled} 1160 620 0 0 0.25 0.25 {}
T {one load half,} 1310 -260 0 0 0.2 0.2 {}
T {B2G diode} 1310 -240 0 0 0.2 0.2 {}
T {one input unit,} 1310 160 0 0 0.2 0.2 {}
T {body on inp} 1310 180 0 0 0.2 0.2 {}
T {replica on whenever enabled,} 1310 415 0 0 0.2 0.2 {}
T {so cm never rests on leakage} 1310 435 0 0 0.2 0.2 {}
T {closed whenever enabled,} 1440 -100 0 0 0.2 0.2 {}
T {a few MOhm against} 1440 -80 0 0 0.2 0.2 {}
T {the pseudo-resistors} 1440 -60 0 0 0.2 0.2 {}
T {gate at 1.8 V} 1560 -530 0 0 0.2 0.2 {}
T {when enabled} 1560 -510 0 0 0.2 0.2 {}
T {Output stage: B2G PMOS, NMOS mirror, Miller cap} 1700 -700 0 0 0.25 0.25 {}
T {header, 1/6 of MH3} 1810 -560 0 0 0.2 0.2 {}
T {as MP4 is of MP3} 1810 -540 0 0 0.2 0.2 {}
T {header: sources the low range full scale} 2060 -560 0 0 0.2 0.2 {}
T {(2.4 uA at slow_cold) with margin} 2060 -540 0 0 0.2 0.2 {}
T {1/6 of MP3,} 1810 -260 0 0 0.2 0.2 {}
T {same fingers} 1810 -240 0 0 0.2 0.2 {}
T {W/L 96 gives the class-AB drive} 2060 -260 0 0 0.2 0.2 {}
T {for the low range, L=1.5 for output ro} 2060 -240 0 0 0.2 0.2 {}
T {1:6 with MN3, weak} 1810 340 0 0 0.2 0.2 {}
T {inversion keeps ng low} 1810 360 0 0 0.2 0.2 {}
T {6 x MN4 in fingers of 4,} 2060 340 0 0 0.2 0.2 {}
T {as MP3 is 6 x MP4} 2060 360 0 0 0.2 0.2 {}
T {1.5 pF: phase margin above 65 deg} 1800 -90 0 0 0.2 0.2 {}
T {in the low range at every corner} 1800 -70 0 0 0.2 0.2 {}
T {clamps need} 1960 410 0 0 0.2 0.2 {}
T {no size} 1960 430 0 0 0.2 0.2 {}
T {holds OUT at VSSA} 2240 340 0 0 0.2 0.2 {}
T {until the output} 2240 360 0 0 0.2 0.2 {}
T {stage is biased} 2240 380 0 0 0.2 0.2 {}
T {tia_ota: bulk-driven two-stage OTA with a replica-set common-mode node} -400 -860 0 0 0.4 0.4 {}
