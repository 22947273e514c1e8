* core_tank.sp  Tank peak of the drawn core against the band centre
* ==============================================================================
* The core is loaded as in the amplifier: Lt, the output follower on 50 ohm,
* the bias block and the input match. Only lna_core comes from the layout.
.include spice/ind_q10.sp
.include spice/out_buffer.sp
.include spice/lna_bias.sp

.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.param fq         = {band_ghz*1e9}
.csparam band_ghz = {band_ghz}
.csparam f_low    = {0.5e9*band_ghz}
.csparam f_high   = {1.5e9*band_ghz}
.include benches/stimulus.inc

* ------------------------------------------------------------------------------
* Input match and bias
* ------------------------------------------------------------------------------
RSRC    rfin  0     50
XCB     rfin  inx   cap_cmim  w=23.7u  l=23.7u
XLD     inx   vb1   ind_q10   l=5n    fq={fq}
XLG     inx   gate  ind_q10   l=5n    fq={fq}
XLS     deg   0     ind_q10   l=0.8n  fq={fq}
XCV     vb1   0     cap_cmim  w=81u    l=81u
XBIAS   ibias test  vb1   vcas  vbn  vbd  vdd  0  lna_bias

* ------------------------------------------------------------------------------
* Core, tank inductor and follower
* ------------------------------------------------------------------------------
XLT     tank  vdd   ind_q10   l=2n    fq={fq}
XDUT    gate  deg   tank  vcas  en0  en1  en2  vdd  0  lna_core
XBUF    tank  rfout vbn   vdd   0  out_buffer
RLOAD   rfout 0     50

* 1 A into the tank node reads its impedance
ITANK   0     tank  dc 0 ac 1

.control
ac lin 801 $&f_low $&f_high
wrdata tank.txt v(tank)
print band_ghz > params.txt
.endc
.end
