* amplifier.sp  Transistor S21 of the whole amplifier at the band centre
* ==============================================================================
.include <<header>>
.include <<netlist>>
.include <<inductor>>
.include <<top>>

.param band_ghz   = <<band_ghz>>
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.csparam band_hz  = {band_ghz*1e9}
.include <<stimulus>>

VP1     rfin  0  dc 0 ac 1 portnum 1 z0 50
VP2     rfout 0  dc 0 ac 0 portnum 2 z0 50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

.control
sp lin 1 $&band_hz $&band_hz
wrdata s21.txt s_2_1
.endc
.end
