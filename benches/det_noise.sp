* det_noise.sp  Noise density on the DET pins in test mode
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param band_ghz   = 2.3
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 1
.param t_test     = 1n
.csparam vdd      = {vdd}
.csparam band_ghz = {band_ghz}

.include benches/stimulus.inc

* after the include, since the last definition of a parameter holds
.param test_from  = 1

VIN     emf   0     dc 0 ac 1
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

* DET pin loads
* 1 pF on each pin stands for the pad, its ESD diodes and the sampling input
* of the auxiliary ADC, which sit outside the IP.
CDI     det_in   0  1p
CDO     det_out  0  1p

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* noise1 and noise3 hold the two spectra, noise2 and noise4 only their totals.
.control
noise v(det_in) VIN dec 20 10 20G
setplot const
noise v(det_out) VIN dec 20 10 20G
wrdata noise_in.txt noise1.onoise_spectrum
wrdata noise_out.txt noise3.onoise_spectrum
setplot const
print vdd band_ghz > params.txt
.endc
.end
