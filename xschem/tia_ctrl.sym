v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -142 0 0 0.2 0.2 {}
P 4 5 130 -130 -130 -130 -130 130 130 130 130 -130 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VDDA dir=inout}
L 7 130 -120 150 -120 {}
T {VDDA} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=VSSA dir=inout}
L 7 130 -100 150 -100 {}
T {VSSA} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=VDDL dir=inout}
L 7 130 -80 150 -80 {}
T {VDDL} 125 -84 0 1 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=ana_en dir=in}
L 4 -150 -120 -130 -120 {}
T {ana_en} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=fb_rst dir=in}
L 4 -150 -100 -130 -100 {}
T {fb_rst} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=rng_hi dir=in}
L 4 -150 -80 -130 -80 {}
T {rng_hi} -125 -84 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=pd dir=out}
L 4 130 -60 150 -60 {}
T {pd} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=en_l dir=out}
L 4 130 -40 150 -40 {}
T {en_l} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=pd_l dir=out}
L 4 130 -20 150 -20 {}
T {pd_l} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=rst_l dir=out}
L 4 130 0 150 0 {}
T {rst_l} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=hi dir=out}
L 4 130 20 150 20 {}
T {hi} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=hi_b dir=out}
L 4 130 40 150 40 {}
T {hi_b} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=lo dir=out}
L 4 130 60 150 60 {}
T {lo} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=lo_b dir=out}
L 4 130 80 150 80 {}
T {lo_b} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=force_lo dir=out}
L 4 130 100 150 100 {}
T {force_lo} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=force_lo_b dir=out}
L 4 130 120 150 120 {}
T {force_lo_b} 125 116 0 1 0.2 0.2 {}
