* cosim.sp  Self-test sequencer driving the amplifier through d_cosim
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The inductors hold a Q of 10 at 3.5 GHz for the whole sequence, so the
* 2.3 GHz state sees a higher Q and the 5.8 GHz state a lower one than the
* sign-off benches give them.
.param rf_dbm   = -25
.param rf_emf   = {2*sqrt(100*pow(10, (rf_dbm - 30)/10))}
* A sequence of 32 conversions a level needs about 370 us with the 2-clock
* ADC of tb/cosim_top.sv, worked from the handshake's clocks
.param t_stop   = 450u
.csparam t_stop = {t_stop}

VDD     vdd   0     {vdd}
IBIAS   vdd   ibias 50u

* ------------------------------------------------------------------------------
* Sequencer, ADC handshake and tester handshake in Icarus
* ------------------------------------------------------------------------------
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cosim_top.vvp"]
.model to_logic  adc_bridge in_low=0.5 in_high=0.5
.model to_pin    dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model to_level  dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

ASEQ    [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+       [d_band1 d_band0 d_rfon d_sel d_test d_en2 d_en1 d_en0
+        d_busy d_done d_pass d_timeout d_fail3 d_fail2 d_fail1 d_fail0] sequencer

* EN and TEST through 1 kohm with 100 ps edges, as from the control register
APIN    [d_test d_en2 d_en1 d_en0] [test_drive en2_drive en1_drive en0_drive] to_pin
RTEST   test_drive test  1k
REN2    en2_drive  en2   1k
REN1    en1_drive  en1   1k
REN0    en0_drive  en0   1k

ALEVEL  [d_band1 d_band0 d_rfon d_sel d_done d_pass d_timeout d_fail3 d_fail2 d_fail1 d_fail0]
+       [band1 band0 rfon sel done pass timeout fail3 fail2 fail1 fail0] to_level

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------
* The CW source gives the tone of the band that the sequencer shows, and
* switches within 1 ns of its rf_on level.
BFREQ   freq  0  V = {1e9} * (v(band1) > 0.5 ? (v(band0) > 0.5 ? 5.8 : 3.5) : (v(band0) > 0.5 ? 2.5 : 2.3))
BRF     emf   0  V = {rf_emf} * v(rfon) * sin(6.283185307 * v(freq) * time)
RSRC    emf   rfin  50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq=3.5e9

* ------------------------------------------------------------------------------
* Auxiliary ADC
* ------------------------------------------------------------------------------
* 1 pF on each DET pin, as in the detector bench. The selected pin is
* quantised to 12 bits of VDD/4096 and handed to Icarus bit by bit.
CDI     det_in   0  1p
CDO     det_out  0  1p
BPICK   picked   0  V = v(sel) > 0.5 ? v(det_out) : v(det_in)
BCODE   code     0  V = min(max(floor(4096 * v(picked) / v(vdd)), 0), 4095)
B11     b11 0 V = floor(v(code)/2048) - 2*floor(v(code)/4096)
B10     b10 0 V = floor(v(code)/1024) - 2*floor(v(code)/2048)
B9      b9  0 V = floor(v(code)/512)  - 2*floor(v(code)/1024)
B8      b8  0 V = floor(v(code)/256)  - 2*floor(v(code)/512)
B7      b7  0 V = floor(v(code)/128)  - 2*floor(v(code)/256)
B6      b6  0 V = floor(v(code)/64)   - 2*floor(v(code)/128)
B5      b5  0 V = floor(v(code)/32)   - 2*floor(v(code)/64)
B4      b4  0 V = floor(v(code)/16)   - 2*floor(v(code)/32)
B3      b3  0 V = floor(v(code)/8)    - 2*floor(v(code)/16)
B2      b2  0 V = floor(v(code)/4)    - 2*floor(v(code)/8)
B1      b1  0 V = floor(v(code)/2)    - 2*floor(v(code)/4)
B0      b0  0 V = v(code)             - 2*floor(v(code)/2)
ACODE   [b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_logic

* Each reading is a change of a few mV on a DC level near 0.8 V.
.options reltol=1e-4

.control
save v(det_in) v(det_out) v(code) v(rfon) v(sel) v(done) v(pass) v(timeout)
+    v(fail3) v(fail2) v(fail1) v(fail0) v(en0) v(en1) v(en2) v(test)
tran 100p $&t_stop
wrdata cosim.txt v(det_in) v(det_out) v(code) v(rfon) v(sel) v(done) v(pass) v(timeout) v(fail3) v(fail2) v(fail1) v(fail0)
meas tran done_level  find v(done)    at=$&t_stop
meas tran pass_level  find v(pass)    at=$&t_stop
meas tran timeout_level find v(timeout) at=$&t_stop
.endc
.end
