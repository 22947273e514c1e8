* settling.sp  Gain after a band switch from a slow EN driver
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* EN comes from 10 kohm with 2 ns edges, the weakest driver that the
* datasheet allows, and the part switches from the neighbouring band at 5 ns.
* The gain is followed in 2 ns windows up to 85 ns, and the last 10 ns give
* its settled value.
.param band_ghz   = 3.5
.param from_ghz   = {band_ghz < 2.4 ? 2.5 : band_ghz < 3 ? 3.5 : band_ghz < 5 ? 5.8 : 3.5}
.param t_switch   = 5n
.param test_level = 0
.param t_test     = 1n
.param t_stop     = 85n
.csparam band_ghz = {band_ghz}
.csparam t_switch = {t_switch}
.csparam t_stop   = {t_stop}
.include benches/stimulus.inc

* The driver follows the include, since ngspice keeps the last definition
* of a parameter and stimulus.inc sets 1 kohm and 100 ps.
.param en_ohm     = 10k
.param en_edge    = 2n

* -40 dBm available: 6.325 mV EMF amplitude behind 50 ohm
VRF     emf   0     SIN(0 6.325m {band_ghz*1e9})
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

.control
save v(rfout) v(emf)
tran 2p 85n 0 4p
wrdata fn.txt v(rfout) v(emf)
print band_ghz t_switch t_stop > params.txt
.endc
.end
