* detector_sweep.sp  Output detector reading from -50 to -30 dBm
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* Windows follow the loaded DET time constant, tau = 8.9 ns at slow_cold.
* TEST is high in the operating point, so the run starts with the detectors
* settled and the tone-off reference opens at once. Each step is read from
* 5.6 tau (50 ns) after it starts, which leaves 0.4% of its own rise, far
* below the least rise between steps.
.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 1
.param t_test     = 1n
.param t_first    = 25n
.param step_s     = 60n
.csparam band_ghz    = {band_ghz}
.csparam t_off_start = 5n
.csparam t_off_stop  = {t_first}
.csparam t_first     = {t_first}
.csparam step_s      = {step_s}
.csparam steps       = 5
.csparam settle_s    = 50n
.csparam t_stop      = {t_first + 5*step_s}
.include benches/stimulus.inc

* after the include, since the last definition of a parameter holds
.param test_from  = 1

* The tone steps by adding in-phase sources at each step start. EMF steps of
* 2*sqrt(0.1*10^(P/10)) give P = -50, -45, -40, -35 and -30 dBm.
.param f_rf  = {band_ghz*1e9}
.param t1    = {t_first}
.param t2    = {t_first + step_s}
.param t3    = {t_first + 2*step_s}
.param t4    = {t_first + 3*step_s}
.param t5    = {t_first + 4*step_s}
.param ph1   = {360*(f_rf*t1 - floor(f_rf*t1))}
.param ph2   = {360*(f_rf*t2 - floor(f_rf*t2))}
.param ph3   = {360*(f_rf*t3 - floor(f_rf*t3))}
.param ph4   = {360*(f_rf*t4 - floor(f_rf*t4))}
.param ph5   = {360*(f_rf*t5 - floor(f_rf*t5))}
VRF1    emf   rf1   SIN(0 2.000m {f_rf} {t1} 0 {ph1})
VRF2    rf1   rf2   SIN(0 1.557m {f_rf} {t2} 0 {ph2})
VRF3    rf2   rf3   SIN(0 2.768m {f_rf} {t3} 0 {ph3})
VRF4    rf3   rf4   SIN(0 4.925m {f_rf} {t4} 0 {ph4})
VRF5    rf4   0     SIN(0 8.750m {f_rf} {t5} 0 {ph5})
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

* DET pin loads, as in the detector bench
CDI     det_in   0  1p
CDO     det_out  0  1p

.options reltol=1e-5

* Steps of 8 ps still give 36 points a cycle at 3.5 GHz, and only the DC
* level of det_out is read.
.control
save v(det_out) v(vdd)
tran 4p $&t_stop 0 8p
wrdata sweep.txt v(det_out) v(vdd)
print band_ghz t_off_start t_off_stop t_first step_s steps settle_s > params.txt
.endc
.end
