* iip3.sp  Two-tone third-order intercept at 3.5 GHz
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* Two runs 5 dB apart, each tone at or below -25 dBm, so the slope of IM3
* against the input shows that the lower run is still a cubic one. Tones are
* 20 MHz apart, so the 50 ns window holds exactly one beat period.
.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.param lower_dbm  = -35
.param upper_dbm  = {lower_dbm + 5}
.param pin_dbm    = {lower_dbm}
.param f1_hz      = {band_ghz*1e9 - 10e6}
.param f2_hz      = {band_ghz*1e9 + 10e6}
.param emf_tone   = {2*sqrt(0.1*pow(10, pin_dbm/10))}
.csparam band_ghz  = {band_ghz}
.csparam lower_dbm = {lower_dbm}
.csparam upper_dbm = {upper_dbm}
.csparam f1_hz     = {f1_hz}
.csparam f2_hz     = {f2_hz}
.csparam t_start   = 20n
.csparam t_stop    = 70n
.include benches/stimulus.inc

VRF1    emf1  0     SIN(0 {emf_tone} {f1_hz})
VRF2    emf   emf1  SIN(0 {emf_tone} {f2_hz})
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

.control
save v(rfout)

* lower run
tran 2p 70n 0 4p
wrdata iip3_lower.txt v(rfout)

* upper run
alterparam pin_dbm = {upper_dbm}
reset
tran 2p 70n 0 4p
wrdata iip3_upper.txt v(rfout)

print band_ghz lower_dbm upper_dbm f1_hz f2_hz t_start t_stop > params.txt
.endc
.end
