* tank.sp  Tank impedance peak against the band centre
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.csparam band_ghz = {band_ghz}
.csparam f_low    = {0.5e9*band_ghz}
.csparam f_high   = {1.5e9*band_ghz}
.include benches/stimulus.inc

* 1 A into the tank node reads its impedance, loaded by M2 and the follower.
RSRC    rfin  0     50
RLOAD   rfout 0     50
ITANK   0     xdut.tank  dc 0 ac 1

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

.control
ac lin 801 $&f_low $&f_high
wrdata tank.txt v(xdut.tank)
print band_ghz > params.txt
.endc
.end
