* sparam.sp  S-parameters at the band centre
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.param tank_q     = 10
.param tank_scale = 1
.csparam band_hz = {band_ghz*1e9}
.include benches/stimulus.inc

VP1     rfin  0  dc 0 ac 1 portnum 1 z0 50
VP2     rfout 0  dc 0 ac 0 portnum 2 z0 50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9} qt={tank_q} lt_scale={tank_scale}

.control
sp lin 1 $&band_hz $&band_hz
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
print s21_db s11_db s22_db
wrdata s11.txt s_1_1

* whole response for the datasheet plots
sp lin 141 1e9 8e9
wrdata sweep.txt s_1_1 s_2_1 s_2_2
.endc
.end
