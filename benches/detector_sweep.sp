* detector_sweep.sp  Output detector reading from -50 to -30 dBm
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* Five 5 dB steps of 50 ns each after a 100 ns tone-off reference. Each step
* is read over its last 20 ns.
.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 1
.param t_test     = 1n
.csparam band_ghz    = {band_ghz}
.csparam t_off_start = 80n
.csparam t_off_stop  = 100n
.csparam t_first     = 100n
.csparam step_s      = 50n
.csparam steps       = 5
.csparam settle_s    = 30n
.include benches/stimulus.inc

* The tone steps by adding in-phase sources at each step start. EMF steps of
* 2*sqrt(0.1*10^(P/10)) give P = -50, -45, -40, -35 and -30 dBm.
.param f_rf  = {band_ghz*1e9}
.param ph1   = {360*(f_rf*100n - floor(f_rf*100n))}
.param ph2   = {360*(f_rf*150n - floor(f_rf*150n))}
.param ph3   = {360*(f_rf*200n - floor(f_rf*200n))}
.param ph4   = {360*(f_rf*250n - floor(f_rf*250n))}
.param ph5   = {360*(f_rf*300n - floor(f_rf*300n))}
VRF1    emf   rf1   SIN(0 2.000m {f_rf} 100n 0 {ph1})
VRF2    rf1   rf2   SIN(0 1.557m {f_rf} 150n 0 {ph2})
VRF3    rf2   rf3   SIN(0 2.768m {f_rf} 200n 0 {ph3})
VRF4    rf3   rf4   SIN(0 4.925m {f_rf} 250n 0 {ph4})
VRF5    rf4   0     SIN(0 8.750m {f_rf} 300n 0 {ph5})
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

.options reltol=1e-5

.control
save v(det_out) v(vdd)
tran 2p 350n 0 4p
wrdata sweep.txt v(det_out) v(vdd)
print band_ghz t_off_start t_off_stop t_first step_s steps settle_s > params.txt
.endc
.end
