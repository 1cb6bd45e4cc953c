rc_wrdata: RC low-pass (1 kOhm, 1 nF, tau = 1 us) written with wrdata for the measurement tests

v1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 40u 80u)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
tran 50n 25u 0 50n
wrdata rc_tran.txt v(out) v(in)
ac dec 20 1k 100meg
wrdata rc_ac.txt v(out)
set wr_singlescale
set wr_vecnames
wrdata rc_ac_names.txt v(out) v(in)
.endc
.end
