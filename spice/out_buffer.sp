* ==============================================================================
* out_buffer.sp  Source follower output driver
* ==============================================================================

.subckt out_buffer in out vbn vdd vss

* 5 mA keeps a 20 dB part within 0.5 dB of compression at the -25 dBm
* self-test tone, where -5 dBm into 50 ohm takes 3.6 mA peak. The width
* holds the current density of the 3 mA follower, so VGS and the sink's
* headroom stay as they were.
XMF     vdd   in    src   vss  sg13_lv_nmos  w=160u l=0.13u ng=80
+       as=31.0p   ad=30.4p   ps=195.0u  pd=190.4u

* Sink at l = 0.26 um for output resistance, wide for a low saturation voltage.
* 98 times the bias replica.
XMS     src   vbn   vss   vss  sg13_lv_nmos  w=160u l=0.26u ng=80
+       as=31.0p   ad=30.4p   ps=195.0u  pd=190.4u

* 6 pF is 12 ohm at 2.3 GHz against the 50 ohm load.
XCO     src   outc  cap_cmim  w=62u  l=62u

* 8.3 ohm gives back the gain that the stronger follower adds, so the two
* lower bands stay inside their self-test windows on both fringe bounds.
* The output resistance, 1/(gm + gmb) plus this, stays near 50 ohm.
XRO     outc  out   vss   rppd  w=24u l=0.5u b=0

.ends out_buffer
