* power.sp  Supply power with the test mode off
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.include benches/stimulus.inc

RSRC    rfin  0     50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

.tran 10p 30n
.meas tran idd       avg i(VDD) from=20n to=30n
.meas tran supply_mw param='-idd*vdd*1000'
.end
