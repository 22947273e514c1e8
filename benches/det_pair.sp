* det_pair.sp  Reading ratio of the two detectors at one tone on both pins
* ==============================================================================
.include spice/lna_bias.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The same tone and power reach both pins, so the ratio of the two readings
* is the conversion ratio that the amplifier's detector bench holds as
* conv_db. benches/reading.inc holds it and the reading windows.
.param band_ghz = 3.5
.param t_rf     = 25n
.param rf_dbm   = -25
.include benches/reading.inc

* ------------------------------------------------------------------------------
* Supply, bias and TEST
* ------------------------------------------------------------------------------
VDD     vdd    0      {vdd}
IBIAS   vdd    ibias  50u
VTEST   test_drive 0  {vdd}
RTEST   test_drive test  1k
XBIAS   ibias test vb1 vcas vbn vbd vdd 0 lna_bias

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* Available power rf_dbm on each pin from its own 50 ohm source, switched on
* at t_rf
VRFI    emf_in   0  SIN(0 {2*sqrt(100*pow(10, (rf_dbm - 30)/10))} {band_ghz*1e9} {t_rf})
RSI     emf_in   rfin   50
VRFO    emf_out  0  SIN(0 {2*sqrt(100*pow(10, (rf_dbm - 30)/10))} {band_ghz*1e9} {t_rf})
RSO     emf_out  rfout  50

XDUT    rfin rfout vbd det_in det_out vdd 0 det_pair

* 1 pF on each DET pin, as on the detector bench
CDI     det_in   0  1p
CDO     det_out  0  1p

.options reltol=1e-5

.control
save v(det_in) v(det_out) v(rfin) v(rfout) v(vdd)
tran 2p $&t_stop 0 4p
wrdata det.txt v(det_in) v(det_out) v(rfin) v(rfout) v(vdd)
print band_ghz conv_db off_start off_stop on_start on_stop > params.txt
.endc
.end
