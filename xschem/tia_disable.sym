v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 80 130 80 130 -40 {}
B 5 147.5 -32.5 152.5 -27.5 {name=VDDL dir=inout}
L 7 130 -30 150 -30 {}
T {VDDL} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=VSSA dir=inout}
L 7 130 -10 150 -10 {}
T {VSSA} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=fb_rst dir=in}
L 4 -150 -30 -130 -30 {}
T {fb_rst} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=off dir=in}
L 4 -150 -10 -130 -10 {}
T {off} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=fb_rst_ch dir=out}
L 4 130 10 150 10 {}
T {fb_rst_ch} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=hold dir=in}
L 4 -150 10 -130 10 {}
T {hold} -125 6 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=hold_ch dir=out}
L 4 130 30 150 30 {}
T {hold_ch} 125 26 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=vbn1 dir=in}
L 4 -150 30 -130 30 {}
T {vbn1} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=en dir=in}
L 4 -150 50 -130 50 {}
T {en} -125 46 0 0 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=vbn1_ch dir=out}
L 4 130 50 150 50 {}
T {vbn1_ch} 125 46 0 1 0.2 0.2 {}
