* detector.sp  Detector gain reading against the pin voltages
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* TEST is high in the operating point, so the run starts with the detectors
* settled and the tone-off window opens at once. The tone starts at 25 ns.
.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 1
.param t_test     = 1n
.param t_rf       = 25n
.param rf_dbm     = -40
.csparam rf_dbm   = {rf_dbm}
.param tank_q     = 10
.param tank_scale = 1

.include benches/reading.inc
.include benches/stimulus.inc

* after the include, since the last definition of a parameter holds
.param test_from  = 1

* Available power rf_dbm, switched on at t_rf
VRF     emf   0     SIN(0 {2*sqrt(100*pow(10, (rf_dbm - 30)/10))} {band_ghz*1e9} {t_rf})
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9} qt={tank_q} lt_scale={tank_scale}

* DET pin loads
* 1 pF on each pin stands for the pad, its ESD diodes and the sampling input
* of the auxiliary ADC, which sit outside the IP.
CDI     det_in   0  1p
CDO     det_out  0  1p

* Each reading is a change of a few hundred uV on a DC level near 0.9 V.
.options reltol=1e-5

.control
save v(det_in) v(det_out) v(rfin) v(rfout) v(vdd)
tran 2p $&t_stop 0 4p
wrdata det.txt v(det_in) v(det_out) v(rfin) v(rfout) v(vdd)
print band_ghz rf_dbm conv_db off_start off_stop on_start on_stop > params.txt
.endc
.end
