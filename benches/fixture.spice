* bench parts around dally_tia

* photodiode, 10 pF with a 1 GOhm shunt; the photocurrent source is in each deck
.subckt bench_photodiode IN VSSA
Cpd IN VSSA 10p
Rsh IN VSSA 1g
.ends bench_photodiode

* chip reference, 100 nA sunk from IREF through an NMOS mirror for a real compliance
.subckt bench_iref IREF VSSA
Iref VSSA gate 100n
XMdiode gate gate VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMsink IREF gate VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_iref

* next stage: sampling switch, closed, into 2 pF
.subckt bench_sample OUT VSSA VDDL
XMswitch OUT VDDL hold VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Chold hold VSSA 2p
.ends bench_sample

* The OTA's load-gate node is held by pseudo-resistors of about 100 GOhm, so the default gmin
* of 1e-12 S would set its level. Every bench lowers it.
.option gmin=1e-15
* The operating points of the clamped power-down state take more Newton iterations than the
* default at the cold corners before they converge without gmin or source stepping, which
* otherwise fail and leave a transient operating point.
.option itl1=5000
