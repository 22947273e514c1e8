* ==============================================================================
* rf_detector.sp  Square-law NMOS detector for the gain self-test
* ==============================================================================

.subckt rf_detector rf vbd det vdd vss

* gate bias
xrg  vbd    rf     vss  rhigh w=0.5u l=8u b=0                  ; 24 kohm, 33x the 96 fF input tap's reactance at 2.3 GHz

* square-law device
xmd  drain  rf     vss  vss  sg13_lv_nmos w=12u l=0.2u ng=6
+    ad=2.28p as=2.88p pd=14.28u ps=18.88u                      ; 2.4 um2 for matching, 14 fF of gate on the tap

* load
xrl  vdd    drain  vss  rppd w=0.5u l=283u b=0                  ; 145 kohm, drain at 0.40 to 0.53 V over the corners

* Keep the drain cap even though the filter follows. Without it the drain
* swings at RF and Miller feedback moves the 2.3 GHz reading against 5.8 GHz.
xcd  drain  vss         cap_cmim w=2.5u l=2.5u                  ; 10 fF

* ripple filter
xrf  drain  filt   vss  rppd w=0.5u l=195u b=0                  ; 100 kohm, 130 MHz corner with the follower gate
xcf  filt   vss         cap_cmim w=2u l=2u                      ; 6 fF

* pin driver
* A PMOS follower on its own well drives the pad, so the pin settles in
* nanoseconds and not in 145 kohm times the pin load. Its source current is
* a copy of the detector bias, so with TEST low the whole driver is off.
xmb  pbias  vbd    vss  vss  sg13_lv_nmos w=12u l=0.2u ng=6
+    ad=2.28p as=2.88p pd=14.28u ps=18.88u                      ; copy of xmd, 6 uA
xpb  pbias  pbias  vdd  vdd  sg13_lv_pmos w=8u l=0.5u ng=4
+    ad=1.52p as=2.12p pd=9.52u ps=14.12u
xps  det    pbias  vdd  vdd  sg13_lv_pmos w=8u l=0.5u ng=4
+    ad=1.52p as=2.12p pd=9.52u ps=14.12u                       ; weak inversion, 90 mV across it at slow_cold
xmf  vss    filt   det  det  sg13_lv_pmos w=16u l=0.13u ng=8
+    ad=3.04p as=3.64p pd=19.04u ps=23.64u                      ; wide for the least Vgs

.ends rf_detector
