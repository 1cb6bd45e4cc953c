v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VDDA dir=inout}
L 7 130 -50 150 -50 {}
T {VDDA} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSSA dir=inout}
L 7 130 -30 150 -30 {}
T {VSSA} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VDDL dir=inout}
L 7 130 -10 150 -10 {}
T {VDDL} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=IREF dir=inout}
L 7 130 10 150 10 {}
T {IREF} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vbn1 dir=out}
L 4 130 30 150 30 {}
T {vbn1} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=vbp2 dir=out}
L 4 130 50 150 50 {}
T {vbp2} 125 46 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=pd dir=in}
L 4 -150 -50 -130 -50 {}
T {pd} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=en_l dir=in}
L 4 -150 -30 -130 -30 {}
T {en_l} -125 -34 0 0 0.2 0.2 {}
