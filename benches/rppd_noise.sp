* rppd_noise: thermal noise of one rppd resistor in .noise against sqrt(4kTR*bandwidth), at 27 C

.lib cornerRES.lib res_typ
.param vdd=1.2

* 1 uA through the resistor gives R from the operating point
iin 0 top dc 1u ac 1
xr top 0 0 rppd w=0.5u l=100u

.control
set num_threads=1
op
let r_ohm = v(top)/1e-6
echo "rppd_r_ohm = $&r_ohm"
* a variable outlives the operating point's plot
set r = $&r_ohm

noise v(top) iin dec 20 1k 1meg
setplot noise2
let noise_uv = onoise_total*1e6
let expected_uv = sqrt(4*1.380649e-23*300.15*$r*(1e6 - 1e3))*1e6
let ratio = noise_uv/expected_uv
echo "rppd_noise_uv = $&noise_uv"
echo "rppd_expected_uv = $&expected_uv"
echo "rppd_noise_ratio = $&ratio"
.endc

.end
