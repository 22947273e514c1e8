* stability.sp  Rollett factor and delta from 0.5 to 15 GHz
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.include benches/stimulus.inc

VP1     rfin  0  dc 0 ac 1 portnum 1 z0 50
VP2     rfout 0  dc 0 ac 0 portnum 2 z0 50

* track=1 keeps every inductor at a Q of 10 over the whole sweep, so their
* loss does not flatter K far above the band.
XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9} track=1

.control
sp lin 291 0.5e9 15e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
