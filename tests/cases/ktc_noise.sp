ktc_noise: .noise of a plain resistor onto 2 pF, integrated far past its corner, for the kT/C test

* 1 kOhm and 100 kOhm put the corner at 80 MHz and 0.8 MHz; both must give the same kT/C
v1 a 0 dc 0 ac 1
r1 a c1 1k
c1 c1 0 2p
r2 a c2 100k
c2 c2 0 2p

.control
set num_threads=1
* default matrix solver: KLU breaks .noise
noise v(c1) v1 dec 20 10 100g
let rms_uv = onoise_total*1e6
echo "ktc_1k_uv = $&rms_uv"
noise v(c2) v1 dec 20 10 100g
let rms_uv = onoise_total*1e6
echo "ktc_100k_uv = $&rms_uv"
set temp=70
noise v(c1) v1 dec 20 10 100g
let rms_uv = onoise_total*1e6
echo "ktc_1k_70c_uv = $&rms_uv"
.endc
.end
