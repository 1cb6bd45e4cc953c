rc_noise: thermal noise of 100 kOhm onto 318.31 pF (corner 5 kHz), for the band-noise tests

v1 a 0 dc 0 ac 1
r1 a out 100k
c1 out 0 318.31p

.control
set num_threads=1
* default matrix solver: KLU breaks .noise
noise v(out) v1 dec 20 10 100k
setplot previous
wrdata rc_noise.dat onoise_spectrum
* ngspice's own total up to the last point of a sweep that stops at 25k (22.39 kHz)
noise v(out) v1 dec 20 10 25k
let rms_uv = onoise_total*1e6
echo "rc_22k_uv = $&rms_uv"
.endc
.end
