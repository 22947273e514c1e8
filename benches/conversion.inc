* ==============================================================================
* conversion.inc  Detector conversion ratio of the gain reading
* ==============================================================================
* raw_db less pins_db of the detector bench at typical in the 3.5 GHz band, on
* every block's extraction with its gate fringe (raw_db 1.525493, pins_db
* 13.440393, make calibrate on the circuit of commit 17fb3ed, whose detector
* pair and bias are drawn).
.param conv_db = -11.914900
