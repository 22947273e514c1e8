* ==============================================================================
* out_buffer.sp  Source follower output driver
* ==============================================================================

.subckt out_buffer in out vbn vdd vss

* 3 mA gives gm + gmb near 20 mS, so the follower looks like 50 ohm. The width
* keeps VGS low enough that the sink stays out of triode at slow_cold.
XMF     vdd   in    src   vss  sg13_lv_nmos  w=96u  l=0.13u ng=48
+       as=18.84p  ad=18.24p  ps=118.8u  pd=114.2u

* Sink at l = 0.26 um for output resistance, wide for a low saturation voltage.
* 60 times the bias replica.
XMS     src   vbn   vss   vss  sg13_lv_nmos  w=96u  l=0.26u ng=48
+       as=18.84p  ad=18.24p  ps=118.8u  pd=114.2u

* 6 pF is 12 ohm at 2.3 GHz against the 50 ohm load.
XCO     src   out   cap_cmim  w=62u  l=62u

.ends out_buffer
