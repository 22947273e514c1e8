* touchstone.sp  Two-port S-parameters from 0.1 to 15 GHz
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

* The inductors keep their loss at the band centre, as in the sparam bench,
* so these files agree with its figures.
XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

* 50 MHz steps put every band centre on a point
.control
sp lin 299 0.1e9 15e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
let points = length(s_1_1)
print points
.endc
.end
