* divider with an idle level-1 nmos, for ngspice's own node names
.subckt inner a b
r1 a mid 1k
r2 mid b 1k
m1 mid a b b nmod W=1u L=1u
.ends

.subckt outer p q
xi p q inner
.ends

.model nmod nmos level=1 vto=5
v1 top 0 1
xo top 0 outer

.control
op
write op.raw
set filetype=ascii
write op_ascii.raw
.endc
.end
