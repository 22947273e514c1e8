* ==============================================================================
* lna_bias.sp  Bias generator for the core, buffer and detectors
* ==============================================================================

.subckt lna_bias ibias test vb1 vcas vbn vbd vdd vss

* ------------------------------------------------------------------------------
* Reference and follower sink bias
* ------------------------------------------------------------------------------

* The ibias diode is itself the sink replica, so no branch is spent on vbn.
* Its narrow fingers carry less per micron, which makes up for the sink
* drain sitting at 0.45 V against 0.6 V here.
xn0    ibias  ibias  vss   vss  sg13_lv_nmos w=1.64u l=0.26u ng=2
+      ad=0.3116p as=0.5576p pd=2.4u ps=4.64u                    ; 50 uA, 1/98 of the 5 mA sink
xrbn   ibias  vbn    vss   rhigh w=0.5u l=4u b=0                 ; 12 kohm
xcbn   vbn    vss          cap_cmim w=36u l=36u                  ; 2 pF

* ------------------------------------------------------------------------------
* Mirrors
* ------------------------------------------------------------------------------

xn1    pref   ibias  vss   vss  sg13_lv_nmos w=1.64u l=0.26u ng=2
+      ad=0.3116p as=0.5576p pd=2.4u ps=4.64u                    ; copy of xn0
xp0    pref   pref   vdd   vdd  sg13_lv_pmos w=12u l=1u ng=6
+      ad=2.28p as=2.88p pd=14.28u ps=18.88u                     ; 50 uA, long for output resistance
xp1    vb1r   pref   vdd   vdd  sg13_lv_pmos w=32u l=1u ng=16
+      ad=6.08p as=6.68p pd=38.08u ps=42.68u                     ; 133 uA into the replica

* ------------------------------------------------------------------------------
* Input device replica
* ------------------------------------------------------------------------------

* Cascoded diode. The replica drain sits at vcas less one Vgs, as M1 does.
xm2r   vb1r   vcas   mid   vss  sg13_lv_nmos w=4u l=0.13u ng=2
+      ad=0.76p as=1.36p pd=4.76u ps=9.36u                       ; 1/60 of M2
xm1r   mid    vb1r   vss   vss  sg13_lv_nmos w=4u l=0.13u ng=2
+      ad=0.76p as=1.36p pd=4.76u ps=9.36u                       ; 1/60 of M1
xrb1   vb1r   vb1    vss   rhigh w=0.5u l=1.5u b=0               ; 4.7 kohm into the top-level decoupling

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------
* The 8 pF decap that holds M2's gate at AC ground sits in lna_core beside
* M2, so only its DC feed is here.
xrcas  vdd    vcas   vss   rhigh w=0.5u l=6.8u b=0               ; 20 kohm

* ------------------------------------------------------------------------------
* Detector bias
* ------------------------------------------------------------------------------

* test inverter
xpi    testb  test   vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=2
+      ad=0.76p as=1.36p pd=4.76u ps=9.36u
xni    testb  test   vss   vss  sg13_lv_nmos w=2u l=0.13u ng=2
+      ad=0.38p as=0.68p pd=2.76u ps=5.36u

* replica feed
xp2    pdet   pref   vdd   vdd  sg13_lv_pmos w=4u l=1u ng=2
+      ad=0.76p as=1.36p pd=4.76u ps=9.36u                       ; 16 uA
xpsw   vbd    testb  pdet  vdd  sg13_lv_pmos w=2u l=0.13u ng=2
+      ad=0.38p as=0.68p pd=2.76u ps=5.36u

* The detectors run at 0.40 V or more of drain against 0.31 to 0.42 V here,
* and drain-induced barrier lowering lifts their current to about 5 uA each.
xmdr   vbd    vbd    vss   vss  sg13_lv_nmos w=48u l=0.2u ng=24
+      ad=9.12p as=9.72p pd=57.12u ps=61.72u                     ; 4x the detector device
xnpd   vbd    testb  vss   vss  sg13_lv_nmos w=2u l=0.13u ng=2
+      ad=0.38p as=0.68p pd=2.76u ps=5.36u                       ; detectors off while test is low
xcbd   vbd    vss          cap_cmim w=18u l=18u                  ; 0.5 pF, keeps RF leaking through the gate resistors off the replica

.ends lna_bias
