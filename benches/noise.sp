* noise.sp  Noise figure at the band centre
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.csparam band_hz = {band_ghz*1e9}
.include benches/stimulus.inc

* The source resistor sits at 290 K whatever the corner, so the figure is the
* standard one. The load stands for the next stage and adds no noise.
VIN     emf   0     dc 0 ac 1
RSRC    emf   rfin  50 temp=16.85
RLOAD   rfout 0     50 noisy=0

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

.control
noise v(rfout) VIN lin 1 $&band_hz $&band_hz
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
