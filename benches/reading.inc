* ==============================================================================
* reading.inc  Detector conversion ratio and reading windows
* ==============================================================================
* raw_db less pins_db of the detector bench at typical in the 3.5 GHz band, on
* every block's extraction with its gate fringe (raw_db 0.329037, pins_db
* 12.583568, make calibrate on the netlists of make extract at commit
* b0f9170, against -12.255623 dB on the match of commit a391397).
.param conv_db = -12.254531

* The including deck sets band_ghz and t_rf, the start of its tone. Windows
* follow the loaded DET time constant, tau = 8.9 ns at slow_cold: the tone-off
* level is read before the tone and the tone-on level from 8 tau (70 ns) after
* it.
.csparam band_ghz  = {band_ghz}
.csparam conv_db   = {conv_db}
.csparam off_start = 5n
.csparam off_stop  = {t_rf}
.csparam on_start  = {t_rf + 70n}
.csparam on_stop   = {t_rf + 90n}
.csparam t_stop    = {t_rf + 90n}
