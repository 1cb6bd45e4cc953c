v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 80 130 80 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=VDDA dir=inout}
L 7 130 -50 150 -50 {}
T {VDDA} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VSSA dir=inout}
L 7 130 -30 150 -30 {}
T {VSSA} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=IN dir=inout}
L 7 130 -10 150 -10 {}
T {IN} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=OUT dir=out}
L 4 130 10 150 10 {}
T {OUT} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ota_out dir=inout}
L 7 130 30 150 30 {}
T {ota_out} 125 26 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=hi dir=in}
L 4 -150 -50 -130 -50 {}
T {hi} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=hi_b dir=in}
L 4 -150 -30 -130 -30 {}
T {hi_b} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=lo dir=in}
L 4 -150 -10 -130 -10 {}
T {lo} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=lo_b dir=in}
L 4 -150 10 -130 10 {}
T {lo_b} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=force_lo dir=in}
L 4 -150 30 -130 30 {}
T {force_lo} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=force_lo_b dir=in}
L 4 -150 50 -130 50 {}
T {force_lo_b} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=hold_a dir=in}
L 4 -150 70 -130 70 {}
T {hold_a} -125 66 0 0 0.2 0.2 {}
