v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_alc: six-bit ambient-light DAC, binary-weighted PMOS units from VDDA into IN} -1500 -1400 0 0 0.4 0.4 {}
T {reference loop, powered while ref_on_b is low (reset and enabled)} -1300 -1300 0 0 0.3 0.3 {}
T {unit array: bit k is 2^k units, each with its own source switch} 1900 -1300 0 0 0.3 0.3 {}
T {code and reference gating on VDDL} -1300 520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1500 -1200 0 1 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -1500 400 0 1 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -1300 600 0 1 {name=p_VDDL lab=VDDL}
C {devices/iopin.sym} 5000 -300 0 0 {name=p_IN lab=IN}
C {devices/ipin.sym} -1700 -600 0 0 {name=p_vbn1 lab=vbn1}
C {devices/ipin.sym} -1700 -560 0 0 {name=p_en_l lab=en_l}
C {devices/ipin.sym} -1700 -520 0 0 {name=p_pd_l lab=pd_l}
C {devices/ipin.sym} -1700 -480 0 0 {name=p_rst_l lab=rst_l}
C {devices/ipin.sym} -1700 -440 0 0 {name=p_b0 lab=b0}
C {devices/ipin.sym} -1700 -400 0 0 {name=p_b1 lab=b1}
C {devices/ipin.sym} -1700 -360 0 0 {name=p_b2 lab=b2}
C {devices/ipin.sym} -1700 -320 0 0 {name=p_b3 lab=b3}
C {devices/ipin.sym} -1700 -280 0 0 {name=p_b4 lab=b4}
C {devices/ipin.sym} -1700 -240 0 0 {name=p_b5 lab=b5}
N -1500 -1200 4020 -1200 {}
N -1500 400 860 400 {}
N -1280 -1000 220 -1000 {}
C {devices/lab_wire.sym} -1180 -1000 0 0 {name=l1 sig_type=std_logic lab=helper}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 -1100 0 0 {name=Mhelper_on
W=160
L=0.35
nf=32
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
N -1280 -1130 -1280 -1200 {}
N -1280 -1070 -1280 -1000 {}
C {devices/lab_pin.sym} -1320 -1100 0 0 {name=l2 sig_type=std_logic lab=ref_on_b}
C {devices/lab_pin.sym} -1280 -1100 0 1 {name=l3 sig_type=std_logic lab=VDDA}
T {wide: 1 mV at the 10 uA of reset} -1460 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -900 0 0 {name=Mstart_diode
W=4
L=1
nf=4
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
N -1080 -930 -1080 -1000 {}
N -1080 -870 -1080 170 {}
N -1120 -900 -1140 -900 {}
N -1140 -900 -1140 -800 {}
N -1140 -800 -1080 -800 {}
N -1080 -800 -440 -800 {}
C {devices/lab_wire.sym} -1000 -800 0 0 {name=l4 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -1080 -900 0 1 {name=l5 sig_type=std_logic lab=VDDA}
T {4 fingers of the helper cell} -1240 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 200 0 0 {name=Mstart_sink
W=12
L=4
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
N -1080 230 -1080 400 {}
C {devices/lab_pin.sym} -1120 200 0 0 {name=l6 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} -1080 200 0 1 {name=l7 sig_type=std_logic lab=VSSA}
T {33 nA from vbn1: sets the start-up current} -1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -650 0 0 {name=Mstart_clamp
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
N -980 -620 -980 -600 {}
N -980 -600 -1080 -600 {}
C {devices/lab_pin.sym} -1020 -650 0 0 {name=l8 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} -980 -680 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -980 -650 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {minimum, holds start at VDDA in power-down} -960 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -900 0 0 {name=Mkick_load
W=4
L=1
nf=4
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
N -880 -930 -880 -1000 {}
N -920 -900 -940 -900 {}
N -940 -900 -940 -800 {}
N -880 -870 -880 170 {}
C {devices/lab_pin.sym} -880 -900 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} -880 -300 3 0 {name=l12 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 200 0 0 {name=Mkick_sense
W=24
L=1
nf=4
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
N -880 230 -880 400 {}
C {devices/lab_pin.sym} -920 200 0 0 {name=l13 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -880 200 0 1 {name=l14 sig_type=std_logic lab=VSSA}
T {same cell as Mcompare, so kick ends below the sum node's bias} -1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 100 0 0 {name=Mkick_clamp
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
N -780 70 -780 40 {}
N -880 40 -640 40 {}
N -780 130 -780 400 {}
C {devices/lab_pin.sym} -820 100 0 0 {name=l15 sig_type=std_logic lab=ref_on_b}
C {devices/lab_pin.sym} -780 100 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {minimum} -760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 200 0 0 {name=Mkick
W=60
L=0.5
nf=12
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
N -640 40 -640 200 {}
N -640 200 -620 200 {}
N -580 230 -580 400 {}
C {devices/lab_pin.sym} -580 170 0 1 {name=l17 sig_type=std_logic lab=gate_ref}
C {devices/lab_pin.sym} -580 200 0 1 {name=l18 sig_type=std_logic lab=VSSA}
T {several uA at VDDA gate drive, outruns Mload at the cold corners} -620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -900 0 0 {name=Msource
W=50
L=1
nf=50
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
N -380 -930 -380 -1000 {}
N -440 -800 -440 -900 {}
N -440 -900 -420 -900 {}
N -380 -870 -380 170 {}
C {devices/lab_pin.sym} -380 -900 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} -380 -300 3 0 {name=l20 sig_type=std_logic lab=drive}
T {50 helper fingers, 0.4 uA: the pull on gate_ref is Mdrive's mirror of this} -360 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 200 0 0 {name=Mcompare
W=24
L=1
nf=4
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
N -380 230 -380 400 {}
C {devices/lab_pin.sym} -420 200 0 0 {name=l21 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} -380 200 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {sizes sum to about 0.3 V at its 0.2 uA, so Msink keeps its VDS} -460 330 0 0 0.2 0.2 {}
N -380 100 -180 100 {}
N -180 100 -40 100 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 200 0 0 {name=Mdiode_n
W=16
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
N -180 100 -180 170 {}
N -220 200 -240 200 {}
N -240 200 -240 100 {}
N -180 230 -180 400 {}
C {devices/lab_pin.sym} -180 200 0 1 {name=l23 sig_type=std_logic lab=VSSA}
T {wide: drive stays low enough for Msource to saturate} -260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=Mdrive
W=512
L=0.5
nf=32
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
N -40 100 -40 200 {}
N -40 200 -20 200 {}
N 20 230 20 400 {}
N 20 170 20 0 {}
N 20 0 220 0 {}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {32 x Mdiode_n} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=Mdrive_clamp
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
N -280 -30 -280 -60 {}
N -280 -60 -380 -60 {}
C {devices/lab_pin.sym} -320 0 0 0 {name=l25 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} -280 30 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -280 0 0 1 {name=l27 sig_type=std_logic lab=VSSA}
T {minimum} -260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=Mload
W=300
L=1
nf=300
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
N 220 -930 220 -1000 {}
N 220 -870 220 0 {}
N 180 -900 160 -900 {}
N 160 -900 160 -840 {}
N 160 -840 220 -840 {}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 220 -300 3 0 {name=l29 sig_type=std_logic lab=gate_ref}
T {300 helper fingers, about 5 uA: its pole at gate_ref, with the units' 30 pF of gate, sits above the loop's crossing} 240 -980 0 0 0.2 0.2 {}
N 220 -760 540 -760 {}
N 540 -760 540 -900 {}
N 540 -900 580 -900 {}
N 220 -500 1320 -500 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1100 0 0 {name=Mref_sw[2:0]
W=16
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
N 620 -1130 620 -1200 {}
N 620 -1070 620 -930 {}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l30 sig_type=std_logic lab=ref_on_b}
C {devices/lab_pin.sym} 620 -1100 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 620 -1000 3 0 {name=l32 sig_type=std_logic lab=ref_src}
T {same switch as a unit's} 640 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=Mref[2:0]
W=40
L=6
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
N 620 -870 620 170 {}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 620 -400 3 0 {name=l34 sig_type=std_logic lab=sum}
T {three units carry IREF (100 nA)} 640 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=Msink
W=36
L=4
nf=3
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
N 620 230 620 400 {}
C {devices/lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=vbn1}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {a third of tia_bias MN0 (108/4, 300 nA), same finger} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 0 0 {name=Csum model=cap_mim_m3_1 W=18.7 L=18.7 MF=1 spiceprefix=X}
N 620 -160 760 -160 {}
N 760 -160 760 -130 {}
N 760 -70 760 400 {}
T {0.7 pF: the loop's dominant pole} 780 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=Msum_clamp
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
N 860 170 860 60 {}
N 860 60 620 60 {}
N 860 230 860 400 {}
C {devices/lab_pin.sym} 820 200 0 0 {name=l37 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} 860 200 0 1 {name=l38 sig_type=std_logic lab=VSSA}
T {minimum} 880 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 0 0 0 {name=Cw_sum m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 500 -30 500 -60 {}
N 500 -60 620 -60 {}
C {devices/lab_pin.sym} 500 30 0 0 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 1000 -400 0 0 {name=Cw_gate_ref m=1 value=10f footprint=1206 device="ceramic capacitor"}
N 1000 -430 1000 -500 {}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -600 0 0 {name=Mbypass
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
model=nfet_01v8
spiceprefix=X
}
N 1120 -570 1120 -500 {}
N 1120 -630 1120 -700 {}
N 1120 -700 3960 -700 {}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l41 sig_type=std_logic lab=rst_l}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 1700 -700 0 0 {name=l43 sig_type=std_logic lab=gate}
T {minimum: gate at VDDL, its drain junction is the line's main leakage} 1140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -650 0 0 {name=Mfilter_a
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
model=pfet_01v8
spiceprefix=X
}
N 1320 -680 1320 -700 {}
N 1280 -650 1260 -650 {}
N 1260 -650 1260 -700 {}
N 1320 -620 1320 -590 {}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=Mfilter_b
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
model=pfet_01v8
spiceprefix=X
}
N 1320 -530 1320 -500 {}
N 1280 -560 1260 -560 {}
N 1260 -560 1260 -500 {}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 1320 -600 3 0 {name=l46 sig_type=std_logic lab=filter_mid}
T {pseudo-resistor of two diode-connected regular-Vt PMOS: over 1 TOhm at every corner} 1350 -560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -620 0 0 {name=Cw_gate m=1 value=30f footprint=1206 device="ceramic capacitor"}
N 1400 -650 1400 -700 {}
C {devices/lab_pin.sym} 1400 -590 0 0 {name=l47 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -900 0 0 {name=Mgate_clamp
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
N 1520 -930 1520 -1200 {}
N 1520 -870 1520 -700 {}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l48 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l49 sig_type=std_logic lab=VDDA}
T {minimum: holds the line at VDDA in power-down} 1540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1000 0 0 {name=Msw0
W=16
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
N 2020 -1030 2020 -1200 {}
N 2020 -970 2020 -830 {}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l50 sig_type=std_logic lab=sel_b0}
C {devices/lab_pin.sym} 2020 -1000 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 2020 -900 3 0 {name=l52 sig_type=std_logic lab=src0}
T {0.5 mV at 33 nA, so its mismatch stays under the unit's} 1860 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -800 0 0 {name=Munit0
W=40
L=6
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
N 1980 -800 1960 -800 {}
N 1960 -800 1960 -700 {}
N 2020 -770 2020 -300 {}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l53 sig_type=std_logic lab=VDDA}
T {240 um2 for DNL under mismatch, W/L 6.7 for 33 nA with the line near 0.04 V at sf_cold; 63 drains are 0.8 pF on IN} 1860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -1000 0 0 {name=Msw1[1:0]
W=16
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
N 2420 -1030 2420 -1200 {}
N 2420 -970 2420 -830 {}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=l54 sig_type=std_logic lab=sel_b1}
C {devices/lab_pin.sym} 2420 -1000 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 2420 -900 3 0 {name=l56 sig_type=std_logic lab=src1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -800 0 0 {name=Munit1[1:0]
W=40
L=6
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
N 2380 -800 2360 -800 {}
N 2360 -800 2360 -700 {}
N 2420 -770 2420 -300 {}
C {devices/lab_pin.sym} 2420 -800 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -1000 0 0 {name=Msw2[3:0]
W=16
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
N 2820 -1030 2820 -1200 {}
N 2820 -970 2820 -830 {}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l58 sig_type=std_logic lab=sel_b2}
C {devices/lab_pin.sym} 2820 -1000 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 2820 -900 3 0 {name=l60 sig_type=std_logic lab=src2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -800 0 0 {name=Munit2[3:0]
W=40
L=6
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
N 2780 -800 2760 -800 {}
N 2760 -800 2760 -700 {}
N 2820 -770 2820 -300 {}
C {devices/lab_pin.sym} 2820 -800 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -1000 0 0 {name=Msw3[7:0]
W=16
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
N 3220 -1030 3220 -1200 {}
N 3220 -970 3220 -830 {}
C {devices/lab_pin.sym} 3180 -1000 0 0 {name=l62 sig_type=std_logic lab=sel_b3}
C {devices/lab_pin.sym} 3220 -1000 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 3220 -900 3 0 {name=l64 sig_type=std_logic lab=src3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -800 0 0 {name=Munit3[7:0]
W=40
L=6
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
N 3180 -800 3160 -800 {}
N 3160 -800 3160 -700 {}
N 3220 -770 3220 -300 {}
C {devices/lab_pin.sym} 3220 -800 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -1000 0 0 {name=Msw4[15:0]
W=16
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
N 3620 -1030 3620 -1200 {}
N 3620 -970 3620 -830 {}
C {devices/lab_pin.sym} 3580 -1000 0 0 {name=l66 sig_type=std_logic lab=sel_b4}
C {devices/lab_pin.sym} 3620 -1000 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 3620 -900 3 0 {name=l68 sig_type=std_logic lab=src4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -800 0 0 {name=Munit4[15:0]
W=40
L=6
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
N 3580 -800 3560 -800 {}
N 3560 -800 3560 -700 {}
N 3620 -770 3620 -300 {}
C {devices/lab_pin.sym} 3620 -800 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -1000 0 0 {name=Msw5[31:0]
W=16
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
N 4020 -1030 4020 -1200 {}
N 4020 -970 4020 -830 {}
C {devices/lab_pin.sym} 3980 -1000 0 0 {name=l70 sig_type=std_logic lab=sel_b5}
C {devices/lab_pin.sym} 4020 -1000 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_wire.sym} 4020 -900 3 0 {name=l72 sig_type=std_logic lab=src5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -800 0 0 {name=Munit5[31:0]
W=40
L=6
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
N 3980 -800 3960 -800 {}
N 3960 -800 3960 -700 {}
N 4020 -770 4020 -300 {}
C {devices/lab_pin.sym} 4020 -800 0 1 {name=l73 sig_type=std_logic lab=VDDA}
N 2020 -300 5000 -300 {}
C {devices/capa.sym} 4400 -200 0 0 {name=Cw_in m=1 value=50f footprint=1206 device="ceramic capacitor"}
N 4400 -230 4400 -300 {}
C {devices/lab_pin.sym} 4400 -170 0 0 {name=l74 sig_type=std_logic lab=VSSA}
N -1300 600 -380 600 {}
N -1300 1000 -580 1000 {}
C {devices/lab_pin.sym} -1300 1000 0 0 {name=l75 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -1100 700 0 0 {name=Mnand_pa[5:0]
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
N -1080 670 -1080 600 {}
N -1080 730 -1080 780 {}
C {devices/lab_pin.sym} -1120 700 0 0 {name=l76 sig_type=std_logic lab=b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} -1080 700 0 1 {name=l77 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} -900 700 0 0 {name=Mnand_pb[5:0]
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
N -880 670 -880 600 {}
N -880 730 -880 780 {}
N -1080 780 -880 780 {}
C {devices/lab_pin.sym} -920 700 0 0 {name=l78 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} -880 700 0 1 {name=l79 sig_type=std_logic lab=VDDL}
C {devices/lab_wire.sym} -980 780 0 0 {name=l80 sig_type=std_logic lab=sel_b5,sel_b4,sel_b3,sel_b2,sel_b1,sel_b0}
T {sel_bk = NAND(bk, en_l): a unit switch is on only with its bit and the channel enabled} -1300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 850 0 0 {name=Mnand_na[5:0]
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
N -1080 780 -1080 820 {}
N -1080 880 -1080 920 {}
C {devices/lab_pin.sym} -1120 850 0 0 {name=l81 sig_type=std_logic lab=b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} -1080 850 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} -1080 900 3 0 {name=l83 sig_type=std_logic lab=nand_mid5,nand_mid4,nand_mid3,nand_mid2,nand_mid1,nand_mid0}
C {sky130_fd_pr/nfet_01v8.sym} -1100 950 0 0 {name=Mnand_nb[5:0]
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
N -1080 980 -1080 1000 {}
C {devices/lab_pin.sym} -1120 950 0 0 {name=l84 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} -1080 950 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -600 700 0 0 {name=Mref_pa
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
N -580 670 -580 600 {}
N -580 730 -580 780 {}
C {devices/lab_pin.sym} -620 700 0 0 {name=l86 sig_type=std_logic lab=rst_l}
C {devices/lab_pin.sym} -580 700 0 1 {name=l87 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} -400 700 0 0 {name=Mref_pb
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
N -380 670 -380 600 {}
N -380 730 -380 780 {}
N -580 780 -380 780 {}
C {devices/lab_pin.sym} -420 700 0 0 {name=l88 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} -380 700 0 1 {name=l89 sig_type=std_logic lab=VDDL}
C {devices/lab_wire.sym} -480 780 0 0 {name=l90 sig_type=std_logic lab=ref_on_b}
T {ref_on_b = NAND(rst_l, en_l): the reference runs only in reset} -640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 850 0 0 {name=Mref_na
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
N -580 780 -580 820 {}
N -580 880 -580 920 {}
C {devices/lab_pin.sym} -620 850 0 0 {name=l91 sig_type=std_logic lab=rst_l}
C {devices/lab_pin.sym} -580 850 0 1 {name=l92 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} -580 900 3 0 {name=l93 sig_type=std_logic lab=ref_mid}
C {sky130_fd_pr/nfet_01v8.sym} -600 950 0 0 {name=Mref_nb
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
N -580 980 -580 1000 {}
C {devices/lab_pin.sym} -620 950 0 0 {name=l94 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} -580 950 0 1 {name=l95 sig_type=std_logic lab=VSSA}
