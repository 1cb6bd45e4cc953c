v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 160 130 160 130 -140 {}
B 5 147.5 -132.5 152.5 -127.5 {name=VDDA dir=inout}
L 7 130 -130 150 -130 {}
T {VDDA} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=VSSA dir=inout}
L 7 130 -110 150 -110 {}
T {VSSA} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=VDDL dir=inout}
L 7 130 -90 150 -90 {}
T {VDDL} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=ana_en dir=in}
L 4 -150 -130 -130 -130 {}
T {ana_en} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=fb_rst dir=in}
L 4 -150 -110 -130 -110 {}
T {fb_rst} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=rng_hi dir=in}
L 4 -150 -90 -130 -90 {}
T {rng_hi} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=hold dir=in}
L 4 -150 -70 -130 -70 {}
T {hold} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=pd dir=out}
L 4 130 -70 150 -70 {}
T {pd} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=en_l dir=out}
L 4 130 -50 150 -50 {}
T {en_l} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=pd_l dir=out}
L 4 130 -30 150 -30 {}
T {pd_l} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=rst_l dir=out}
L 4 130 -10 150 -10 {}
T {rst_l} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=hold_l dir=out}
L 4 130 10 150 10 {}
T {hold_l} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=hi dir=out}
L 4 130 30 150 30 {}
T {hi} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=hi_b dir=out}
L 4 130 50 150 50 {}
T {hi_b} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=lo dir=out}
L 4 130 70 150 70 {}
T {lo} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=lo_b dir=out}
L 4 130 90 150 90 {}
T {lo_b} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=force_lo dir=out}
L 4 130 110 150 110 {}
T {force_lo} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=force_lo_b dir=out}
L 4 130 130 150 130 {}
T {force_lo_b} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=hold_a dir=out}
L 4 130 150 150 150 {}
T {hold_a} 125 146 0 1 0.2 0.2 {}
