v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDL and VDDA PMOS sit in separate n-wells} -200 -1330 0 0 0.2 0.2 {}
T {VDDL PMOS use L=0.35 because L=0.15 leaks 30 nA/um at 1.95 V and 70 C} -200 -1300 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} -60 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} -60 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 540 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 540 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 1140 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 1140 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 1740 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 1740 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 2340 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 2340 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 2940 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 2940 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 3540 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 3540 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 4140 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 4140 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 4740 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 4740 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 5340 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 5340 -1050 0 0 0.2 0.2 {}
T {L=0.35 for leakage, 35 uA/um at ss} 5940 -1150 0 0 0.2 0.2 {}
T {minimum, 50 fF in 3 ns} 5940 -1050 0 0 0.2 0.2 {}
T {hold_l drives the OTA output clamp from VDDL, because from VDDA OUT sat 60 mV below VSSA at slow_cold, 1 uA} -200 -1270 0 0 0.2 0.2 {}
T {force_lo = not(rng_hi and not fb_rst), so reset puts the low-range network in parallel} -200 -920 0 0 0.2 0.2 {}
T {NAND pull-up, L=0.35 for leakage} -60 -900 0 0 0.2 0.2 {}
T {series pair, twice the inverter width} 1140 -900 0 0 0.2 0.2 {}
T {The VDDA inverter takes a VDDL-level input, so its lvt PMOS is off with the gate at VDDL.} -200 -720 0 0 0.2 0.2 {}
T {lvt, 2.5 uA at 0.55 V, ss, 0 C} -60 -700 0 0 0.2 0.2 {}
T {gate swings to VDDL, minimum} -60 -600 0 0 0.2 0.2 {}
T {typed out by xschem/gen/tia_ctrl.py, so edit the script and run it again} -400 -1500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -1160 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -400 -1120 0 0 {name=p_VDDL lab=VDDL}
C {devices/ipin.sym} -400 -1080 0 0 {name=p_ana_en lab=ana_en}
C {devices/ipin.sym} -400 -1040 0 0 {name=p_fb_rst lab=fb_rst}
C {devices/ipin.sym} -400 -1000 0 0 {name=p_rng_hi lab=rng_hi}
C {devices/ipin.sym} -400 -960 0 0 {name=p_hold lab=hold}
C {devices/opin.sym} -400 -920 0 0 {name=p_pd lab=pd}
C {devices/opin.sym} -400 -880 0 0 {name=p_en_l lab=en_l}
C {devices/opin.sym} -400 -840 0 0 {name=p_pd_l lab=pd_l}
C {devices/opin.sym} -400 -800 0 0 {name=p_rst_l lab=rst_l}
C {devices/opin.sym} -400 -760 0 0 {name=p_hold_l lab=hold_l}
C {devices/opin.sym} -400 -720 0 0 {name=p_hi lab=hi}
C {devices/opin.sym} -400 -680 0 0 {name=p_hi_b lab=hi_b}
C {devices/opin.sym} -400 -640 0 0 {name=p_lo lab=lo}
C {devices/opin.sym} -400 -600 0 0 {name=p_lo_b lab=lo_b}
C {devices/opin.sym} -400 -560 0 0 {name=p_force_lo lab=force_lo}
C {devices/opin.sym} -400 -520 0 0 {name=p_force_lo_b lab=force_lo_b}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1100 0 0 {name=Mp_pd_l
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
C {devices/lab_pin.sym} -80 -1130 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -120 -1100 0 0 {name=l2 sig_type=std_logic lab=ana_en}
C {devices/lab_pin.sym} -80 -1070 0 1 {name=l3 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} -80 -1100 0 1 {name=l4 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} -100 -1000 0 0 {name=Mn_pd_l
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
C {devices/lab_pin.sym} -80 -1030 0 1 {name=l5 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} -120 -1000 0 0 {name=l6 sig_type=std_logic lab=ana_en}
C {devices/lab_pin.sym} -80 -970 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -80 -1000 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1100 0 0 {name=Mp_en_l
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
C {devices/lab_pin.sym} 520 -1130 0 1 {name=l9 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 480 -1100 0 0 {name=l10 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} 520 -1070 0 1 {name=l11 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 520 -1100 0 1 {name=l12 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1000 0 0 {name=Mn_en_l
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
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l13 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l14 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1100 0 0 {name=Mp_rst_l_b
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
C {devices/lab_pin.sym} 1120 -1130 0 1 {name=l17 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1080 -1100 0 0 {name=l18 sig_type=std_logic lab=fb_rst}
C {devices/lab_pin.sym} 1120 -1070 0 1 {name=l19 sig_type=std_logic lab=rst_l_b}
C {devices/lab_pin.sym} 1120 -1100 0 1 {name=l20 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1000 0 0 {name=Mn_rst_l_b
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
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l21 sig_type=std_logic lab=rst_l_b}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l22 sig_type=std_logic lab=fb_rst}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1100 0 0 {name=Mp_rst_l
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
C {devices/lab_pin.sym} 1720 -1130 0 1 {name=l25 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 1680 -1100 0 0 {name=l26 sig_type=std_logic lab=rst_l_b}
C {devices/lab_pin.sym} 1720 -1070 0 1 {name=l27 sig_type=std_logic lab=rst_l}
C {devices/lab_pin.sym} 1720 -1100 0 1 {name=l28 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1000 0 0 {name=Mn_rst_l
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
C {devices/lab_pin.sym} 1720 -1030 0 1 {name=l29 sig_type=std_logic lab=rst_l}
C {devices/lab_pin.sym} 1680 -1000 0 0 {name=l30 sig_type=std_logic lab=rst_l_b}
C {devices/lab_pin.sym} 1720 -970 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1720 -1000 0 1 {name=l32 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1100 0 0 {name=Mp_hi_b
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
C {devices/lab_pin.sym} 2320 -1130 0 1 {name=l33 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 2280 -1100 0 0 {name=l34 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 2320 -1070 0 1 {name=l35 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 2320 -1100 0 1 {name=l36 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -1000 0 0 {name=Mn_hi_b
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
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l37 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l38 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2320 -1000 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1100 0 0 {name=Mp_hi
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
C {devices/lab_pin.sym} 2920 -1130 0 1 {name=l41 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 2880 -1100 0 0 {name=l42 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 2920 -1070 0 1 {name=l43 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2920 -1100 0 1 {name=l44 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1000 0 0 {name=Mn_hi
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
C {devices/lab_pin.sym} 2920 -1030 0 1 {name=l45 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 2880 -1000 0 0 {name=l46 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 2920 -970 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2920 -1000 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1100 0 0 {name=Mp_lo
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
C {devices/lab_pin.sym} 3520 -1130 0 1 {name=l49 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 3480 -1100 0 0 {name=l50 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 3520 -1070 0 1 {name=l51 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 3520 -1100 0 1 {name=l52 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -1000 0 0 {name=Mn_lo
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
C {devices/lab_pin.sym} 3520 -1030 0 1 {name=l53 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 3480 -1000 0 0 {name=l54 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 3520 -970 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 3520 -1000 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1100 0 0 {name=Mp_lo_b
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
C {devices/lab_pin.sym} 4120 -1130 0 1 {name=l57 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 4080 -1100 0 0 {name=l58 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 4120 -1070 0 1 {name=l59 sig_type=std_logic lab=lo_b}
C {devices/lab_pin.sym} 4120 -1100 0 1 {name=l60 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -1000 0 0 {name=Mn_lo_b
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
C {devices/lab_pin.sym} 4120 -1030 0 1 {name=l61 sig_type=std_logic lab=lo_b}
C {devices/lab_pin.sym} 4080 -1000 0 0 {name=l62 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 4120 -970 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 4120 -1000 0 1 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -1100 0 0 {name=Mp_force_lo_b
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
C {devices/lab_pin.sym} 4720 -1130 0 1 {name=l65 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 4680 -1100 0 0 {name=l66 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 4720 -1070 0 1 {name=l67 sig_type=std_logic lab=force_lo_b}
C {devices/lab_pin.sym} 4720 -1100 0 1 {name=l68 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -1000 0 0 {name=Mn_force_lo_b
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
C {devices/lab_pin.sym} 4720 -1030 0 1 {name=l69 sig_type=std_logic lab=force_lo_b}
C {devices/lab_pin.sym} 4680 -1000 0 0 {name=l70 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 4720 -970 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 4720 -1000 0 1 {name=l72 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -1100 0 0 {name=Mp_hold_l_b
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
C {devices/lab_pin.sym} 5320 -1130 0 1 {name=l73 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 5280 -1100 0 0 {name=l74 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5320 -1070 0 1 {name=l75 sig_type=std_logic lab=hold_l_b}
C {devices/lab_pin.sym} 5320 -1100 0 1 {name=l76 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -1000 0 0 {name=Mn_hold_l_b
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
C {devices/lab_pin.sym} 5320 -1030 0 1 {name=l77 sig_type=std_logic lab=hold_l_b}
C {devices/lab_pin.sym} 5280 -1000 0 0 {name=l78 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 5320 -970 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 5320 -1000 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 5900 -1100 0 0 {name=Mp_hold_l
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
C {devices/lab_pin.sym} 5920 -1130 0 1 {name=l81 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 5880 -1100 0 0 {name=l82 sig_type=std_logic lab=hold_l_b}
C {devices/lab_pin.sym} 5920 -1070 0 1 {name=l83 sig_type=std_logic lab=hold_l}
C {devices/lab_pin.sym} 5920 -1100 0 1 {name=l84 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 5900 -1000 0 0 {name=Mn_hold_l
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
C {devices/lab_pin.sym} 5920 -1030 0 1 {name=l85 sig_type=std_logic lab=hold_l}
C {devices/lab_pin.sym} 5880 -1000 0 0 {name=l86 sig_type=std_logic lab=hold_l_b}
C {devices/lab_pin.sym} 5920 -970 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 5920 -1000 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -100 -850 0 0 {name=Mp_force_lo1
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
C {devices/lab_pin.sym} -80 -880 0 1 {name=l89 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} -120 -850 0 0 {name=l90 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} -80 -820 0 1 {name=l91 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} -80 -850 0 1 {name=l92 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/pfet_01v8.sym} 500 -850 0 0 {name=Mp_force_lo2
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
C {devices/lab_pin.sym} 520 -880 0 1 {name=l93 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 480 -850 0 0 {name=l94 sig_type=std_logic lab=rst_l_b}
C {devices/lab_pin.sym} 520 -820 0 1 {name=l95 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 520 -850 0 1 {name=l96 sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -850 0 0 {name=Mn_force_lo1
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
C {devices/lab_pin.sym} 1120 -880 0 1 {name=l97 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 1080 -850 0 0 {name=l98 sig_type=std_logic lab=rng_hi}
C {devices/lab_pin.sym} 1120 -820 0 1 {name=l99 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1120 -850 0 1 {name=l100 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -850 0 0 {name=Mn_force_lo2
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
C {devices/lab_pin.sym} 1720 -880 0 1 {name=l101 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 1680 -850 0 0 {name=l102 sig_type=std_logic lab=rst_l_b}
C {devices/lab_pin.sym} 1720 -820 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1720 -850 0 1 {name=l104 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -650 0 0 {name=Mp_pd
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
C {devices/lab_pin.sym} -80 -680 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -120 -650 0 0 {name=l106 sig_type=std_logic lab=ana_en}
C {devices/lab_pin.sym} -80 -620 0 1 {name=l107 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -80 -650 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -100 -550 0 0 {name=Mn_pd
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
C {devices/lab_pin.sym} -80 -580 0 1 {name=l109 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -120 -550 0 0 {name=l110 sig_type=std_logic lab=ana_en}
C {devices/lab_pin.sym} -80 -520 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} -80 -550 0 1 {name=l112 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} -100 -450 0 0 {name=Cw_pd_l m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -100 -480 0 0 {name=l113 sig_type=std_logic lab=pd_l}
C {devices/lab_pin.sym} -100 -420 0 0 {name=l114 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 0 -450 0 0 {name=Cw_rst_l_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l115 sig_type=std_logic lab=rst_l_b}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l116 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 100 -450 0 0 {name=Cw_hi_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 -480 0 0 {name=l117 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l118 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 200 -450 0 0 {name=Cw_lo m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l119 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l120 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 300 -450 0 0 {name=Cw_force_lo m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l121 sig_type=std_logic lab=force_lo}
C {devices/lab_pin.sym} 300 -420 0 0 {name=l122 sig_type=std_logic lab=VSSA}
C {devices/capa.sym} 400 -450 0 0 {name=Cw_hold_l_b m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l123 sig_type=std_logic lab=hold_l_b}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l124 sig_type=std_logic lab=VSSA}
