* resistor_noise.sp  Thermal noise of a lone rppd and a lone rhigh
* ==============================================================================
* Each resistor hangs alone on a 1 A AC current source, so v is its
* resistance. The figure is its noise power over that of an ideal resistor of
* the same value at the same temperature, 1 if the model is thermally noisy.

IP      0  p  dc 0 ac 1
XRP     p  0  0  rppd   w=1u  l=10u
IH      0  h  dc 0 ac 1
XRH     h  0  0  rhigh  w=1u  l=10u
IR      0  r  dc 0 ac 1
RREF    r  0  1k

.control
ac lin 1 1e9 1e9
let rp = mag(v(p))
let rh = mag(v(h))
set r_rppd  = "$&rp"
set r_rhigh = "$&rh"
noise v(p) IP lin 1 1e9 1e9
set n_rppd  = "$&onoise_spectrum"
noise v(h) IH lin 1 1e9 1e9
set n_rhigh = "$&onoise_spectrum"
noise v(r) IR lin 1 1e9 1e9
let kt4 = onoise_spectrum^2/1000
let rppd_ohm   = $r_rppd
let rhigh_ohm  = $r_rhigh
let rppd_noise_ratio  = ($n_rppd)^2/(kt4*rppd_ohm)
let rhigh_noise_ratio = ($n_rhigh)^2/(kt4*rhigh_ohm)
print rppd_ohm rhigh_ohm rppd_noise_ratio rhigh_noise_ratio
.endc
.end
