* detector.sp  Detector gain reading against the pin voltages
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* TEST rises at 1 ns. The tone-off reading is taken once the detectors and
* their bias have settled, the tone starts at 100 ns and is read from 180 ns.
.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 1
.param t_test     = 1n
.param t_rf       = 100n

* Conversion ratio in dB: raw_db less pins_db of this bench at typical in the
* 3.5 GHz band, on the schematic. Taken from the CI run of signoff run
* signoff/alolna4.toml on commit 97e2787 (raw_db 4.265513, pins_db 14.669036).
* make calibrate repeats that run alone.
.param conv_db    = -10.4035

.csparam band_ghz  = {band_ghz}
.csparam conv_db   = {conv_db}
.csparam off_start = 80n
.csparam off_stop  = 100n
.csparam on_start  = 180n
.csparam on_stop   = 200n
.include benches/stimulus.inc

* -40 dBm available, switched on at t_rf
VRF     emf   0     SIN(0 6.325m {band_ghz*1e9} {t_rf})
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

* Each reading is a change of a few hundred uV on a DC level near 0.5 V.
.options reltol=1e-5

.control
save v(det_in) v(det_out) v(rfin) v(rfout) v(vdd)
tran 2p 200n 0 4p
wrdata det.txt v(det_in) v(det_out) v(rfin) v(rfout) v(vdd)
print band_ghz conv_db off_start off_stop on_start on_stop > params.txt
.endc
.end
