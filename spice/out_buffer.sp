* ==============================================================================
* out_buffer.sp  Source follower output driver
* ==============================================================================

.subckt out_buffer in out vbn vdd vss

* 3 mA gives gm + gmb near 20 mS, so the follower looks like 50 ohm.
XMF     vdd   in    src   vss  sg13_lv_nmos  w=64u  l=0.13u ng=32
+       as=12.76p  ad=12.16p  ps=80.8u   pd=76.2u

* Sink at l = 0.26 um for output resistance; 12 times the bias replica.
XMS     src   vbn   vss   vss  sg13_lv_nmos  w=48u  l=0.26u ng=24
+       as=9.72p   ad=9.12p   ps=61.7u   pd=57.1u

* 6 pF is 12 ohm at 2.3 GHz against the 50 ohm load.
XCO     src   out   cap_cmim  w=62u  l=62u

.ends out_buffer
