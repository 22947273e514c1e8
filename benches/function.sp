* function.sp  Transient gain after a band switch
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The part comes from the neighbouring band and switches at 5 ns. The gain is
* read from 30 ns, after the switch gates (20 kohm) have settled.
.param band_ghz   = 3.5
.param from_ghz   = {band_ghz < 2.4 ? 2.5 : band_ghz < 3 ? 3.5 : band_ghz < 5 ? 5.8 : 3.5}
.param t_switch   = 5n
.param test_level = 0
.param t_test     = 1n
.param t_start    = 30n
.param t_stop     = 40n
.csparam band_ghz = {band_ghz}
.csparam t_start  = {t_start}
.csparam t_stop   = {t_stop}
.include benches/stimulus.inc

* -40 dBm available: 6.325 mV EMF amplitude behind 50 ohm
VRF     emf   0     SIN(0 6.325m {band_ghz*1e9})
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

.control
save v(rfout) v(emf)
tran 2p 40n 0 4p
wrdata fn.txt v(rfout) v(emf)
print band_ghz t_start t_stop > params.txt
.endc
.end
