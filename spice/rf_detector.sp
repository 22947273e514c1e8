* ==============================================================================
* rf_detector.sp  Square-law NMOS detector for the gain self-test
* ==============================================================================

.subckt rf_detector rf vbd det vdd vss

* gate bias
xrg  vbd    rf     vss  rhigh w=0.5u l=8u b=0                  ; 24 kohm, 14x the 40 fF tap reactance at 2.3 GHz

* square-law device
xmd  drain  rf     vss  vss  sg13_lv_nmos w=12u l=0.2u ng=6
+    ad=2.28p as=2.88p pd=14.28u ps=18.88u                      ; 2.4 um2 for matching, 14 fF of gate on the tap

* load
xrl  vdd    drain  vss  rppd w=0.5u l=215u b=0                  ; 110 kohm, 0.65 V drop at 6 uA

* Keep the drain cap even though the filter follows. Without it the drain
* swings at RF and Miller feedback moves the 2.3 GHz reading against 5.8 GHz.
xcd  drain  vss         cap_cmim w=2.5u l=2.5u                  ; 10 fF

* output filter
xrf  drain  det    vss  rppd w=0.5u l=20u b=0                   ; 10 kohm
xcf  det    vss         cap_cmim w=2u l=2u                      ; 6 fF

.ends rf_detector
