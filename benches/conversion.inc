* ==============================================================================
* conversion.inc  Detector conversion ratio of the gain reading
* ==============================================================================
* raw_db less pins_db of the detector bench at typical in the 3.5 GHz band, on
* every block's extraction with its gate fringe (raw_db 1.523238, pins_db
* 13.440836, make calibrate on the netlists of make extract at commit 797e449
* with the small couplings moved to ground).
.param conv_db = -11.917598
