v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -200 -360 0 0 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -200 -320 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -200 -280 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -200 -240 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -200 -200 0 0 {name=p_vbn1 lab=vbn1}
C {devices/ipin.sym} -200 -160 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -200 -120 0 0 {name=p_en_l lab=en_l}
C {devices/ipin.sym} -200 -80 0 0 {name=p_pd_l lab=pd_l}
C {devices/ipin.sym} -200 -40 0 0 {name=p_rst_l lab=rst_l}
C {devices/ipin.sym} -200 0 0 0 {name=p_hold lab=hold}
T {Input pair: bulk-driven, gate-biased from vbn1, no tail} 0 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -400 0 0 {name=MN1A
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
C {devices/lab_pin.sym} 80 -430 0 1 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l2 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 80 -370 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l4 sig_type=std_logic lab=inp}
T {80 um2 per unit, two units a side for ABBA and 1/f} 100 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -400 0 0 {name=MN1B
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
C {devices/lab_pin.sym} 500 -430 0 1 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l6 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l8 sig_type=std_logic lab=inp}
T {0.2 uA per unit at VCM 0.2 V} 520 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=MN2A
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l9 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l10 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l12 sig_type=std_logic lab=inn}
T {L=4 for ro and matching} 940 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -400 0 0 {name=MN2B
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
C {devices/lab_pin.sym} 1340 -430 0 1 {name=l13 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l14 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 1340 -370 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1340 -400 0 1 {name=l16 sig_type=std_logic lab=inn}
T {p-well per unit in one deep n-well} 1360 -450 0 0 0.2 0.2 {}
T {Loads: gate on the CMFB node, body split between d1 and d2} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 0 0 0 {name=MP1A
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
C {devices/lab_pin.sym} 80 30 0 1 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 40 0 0 0 {name=l18 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 80 0 0 1 {name=l20 sig_type=std_logic lab=d1}
T {0.2 uA; W/L 7.5 puts d1 near 0.25 V at tt, L=6 for ro and low-range loop gain} 100 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MP1B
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
C {devices/lab_pin.sym} 500 30 0 1 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l22 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 0 0 1 {name=l24 sig_type=std_logic lab=d2}
T {body on the other drain} 520 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MP2A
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=d2}
T {matches MP1A; leaves 4 kT/q on pair and load at sf_cold and fs_hot} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MP2B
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
C {devices/lab_pin.sym} 1340 30 0 1 {name=l29 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l30 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l32 sig_type=std_logic lab=d1}
T {body on the other drain} 1360 -50 0 0 0.2 0.2 {}
T {Pseudo-resistors from each drain to cm: above 100 GOhm, so the replica through MQW sets the DC of cm} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 400 0 0 {name=MR1A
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
C {devices/lab_pin.sym} 80 430 0 1 {name=l33 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 40 400 0 0 {name=l34 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 80 370 0 1 {name=l35 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 80 400 0 1 {name=l36 sig_type=std_logic lab=m1}
T {L=4: above 100 GOhm at tt} 100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 400 0 0 {name=MR1B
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
C {devices/lab_pin.sym} 500 430 0 1 {name=l37 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 460 400 0 0 {name=l38 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 500 370 0 1 {name=l39 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 500 400 0 1 {name=l40 sig_type=std_logic lab=m1}
T {back-to-back with MR1A} 520 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MR2A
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
C {devices/lab_pin.sym} 920 430 0 1 {name=l41 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 920 370 0 1 {name=l43 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 920 400 0 1 {name=l44 sig_type=std_logic lab=m2}
T {matches MR1A} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 400 0 0 {name=MR2B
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
C {devices/lab_pin.sym} 1340 430 0 1 {name=l45 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l46 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l47 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l48 sig_type=std_logic lab=m2}
T {back-to-back with MR2A} 1360 350 0 0 0.2 0.2 {}
T {Replica half-stage: holds cm at the loads' bias whenever the OTA is enabled} 0 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 800 0 0 {name=MQN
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
C {devices/lab_pin.sym} 80 770 0 1 {name=l49 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 40 800 0 0 {name=l50 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 80 830 0 1 {name=l51 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 80 800 0 1 {name=l52 sig_type=std_logic lab=inp}
T {one input unit, body on inp} 100 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 800 0 0 {name=MQS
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
C {devices/lab_pin.sym} 500 770 0 1 {name=l53 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 460 800 0 0 {name=l54 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 500 830 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 500 800 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {replica on whenever enabled: cm never rests on leakage} 520 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=MQP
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
C {devices/lab_pin.sym} 920 830 0 1 {name=l57 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 880 800 0 0 {name=l58 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 920 770 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 920 800 0 1 {name=l60 sig_type=std_logic lab=xr}
T {one load half, B2G diode} 940 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 800 0 0 {name=MQW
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
C {devices/lab_pin.sym} 1340 770 0 1 {name=l61 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l62 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l63 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1340 800 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {closed whenever enabled; a few MOhm against the pseudo-resistors} 1360 750 0 0 0.2 0.2 {}
T {Output stage: B2G PMOS, NMOS mirror, Miller cap} 0 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1200 0 0 {name=MH3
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
C {devices/lab_pin.sym} 80 1230 0 1 {name=l65 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l66 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} 80 1170 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {header: sources the low range full scale (2.4 uA at slow_cold) with margin} 100 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1200 0 0 {name=MH4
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
C {devices/lab_pin.sym} 500 1230 0 1 {name=l69 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l70 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {header, 1/6 of MH3 as MP4 is of MP3} 520 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MP3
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
C {devices/lab_pin.sym} 920 1230 0 1 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l74 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l75 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l76 sig_type=std_logic lab=d1}
T {W/L 96 gives the class-AB drive for the low range; L=1.5 for output ro} 940 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 1200 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l77 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=l78 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l79 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=l80 sig_type=std_logic lab=d2}
T {1/6 of MP3, same fingers} 1360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 1200 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1760 1170 0 1 {name=l81 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l82 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1760 1230 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1760 1200 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {1:6 with MN3, weak inversion keeps ng low} 1780 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 1200 0 0 {name=MN3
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
C {devices/lab_pin.sym} 2180 1170 0 1 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l86 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2180 1230 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2180 1200 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {6 x MN4 in fingers of 4, as MP3 is 6 x MP4} 2200 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1460 0 0 {name=CC1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 1430 0 0 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 60 1490 0 0 {name=l90 sig_type=std_logic lab=d1}
T {1.5 pF: phase margin above 65 deg in the low range at every corner} 80 1410 0 0 0.2 0.2 {}
T {Power-down clamps} 0 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 1860 0 0 {name=MC1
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
C {devices/lab_pin.sym} 80 1890 0 1 {name=l91 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 40 1860 0 0 {name=l92 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 80 1830 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 80 1860 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {gate at 1.8 V when enabled} 100 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1860 0 0 {name=MC2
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
C {devices/lab_pin.sym} 500 1830 0 1 {name=l95 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 460 1860 0 0 {name=l96 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 500 1890 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 500 1860 0 1 {name=l98 sig_type=std_logic lab=VSSA}
T {clamps need no size} 520 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1860 0 0 {name=MC3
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
C {devices/lab_pin.sym} 920 1830 0 1 {name=l99 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 1860 0 0 {name=l100 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 1890 0 1 {name=l101 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 920 1860 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {holds OUT at VSSA until the output stage is biased} 940 1810 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 60 2260 0 0 {name=Cw_d1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 60 2230 0 0 {name=l103 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 60 2290 0 0 {name=l104 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 480 2260 0 0 {name=Cw_d2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 2230 0 0 {name=l105 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 480 2290 0 0 {name=l106 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 900 2260 0 0 {name=Cw_cm m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2230 0 0 {name=l107 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 900 2290 0 0 {name=l108 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1320 2260 0 0 {name=Cw_ng m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 2230 0 0 {name=l109 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1320 2290 0 0 {name=l110 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1740 2260 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1740 2230 0 0 {name=l111 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1740 2290 0 0 {name=l112 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 2160 2260 0 0 {name=Cw_inp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2160 2230 0 0 {name=l113 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2160 2290 0 0 {name=l114 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 60 2520 0 0 {name=Cw_inn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 60 2490 0 0 {name=l115 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 60 2550 0 0 {name=l116 sig_type=std_logic lab=VSSA}
T {typed out by xschem/gen/ota_bias.py from xschem/gen/ota_bias_devices.py, so edit the script and run it again} -400 -1500 0 0 0.2 0.2 {}
