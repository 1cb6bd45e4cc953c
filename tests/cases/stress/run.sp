* stress test deck: one kit pfet three levels down, with its drain on an internal node
.subckt fb d g s b
xmfh_p d g s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1
.ends

.subckt core vg vs vb
xfb fh vg vs vb fb
xcap fh 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends

.subckt tia vg vs vb
xcore vg vs vb core
.ends

vg vg 0 1.8
vs vs 0 0.9
vb vb 0 1.2
xdut vg vs vb tia
.end
