* Tian probe on a one-transconductor loop with a known return ratio
* writes tian_toy.txt (ngspice -b tian_toy.sp); gm 1 mS, Zo 100k || 10p, Zl 10k + 100p, h = 1/(1 + s 10k 100p)
G1 x 0 n 0 1m
Ro x 0 100k
Co x 0 10p
Vprobe x y dc 0 ac 1
Iprobe 0 y dc 0 ac 0
R1 y n 10k
C1 n 0 100p
.control
set num_threads=1
ac dec 10 1k 100meg
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 10 1k 100meg
let v1 = ac1.v(y)
let i1 = ac1.i(vprobe)
let v2 = v(y)
let i2 = i(vprobe)
wrdata tian_toy.txt v1 i1 v2 i2
.endc
.end
