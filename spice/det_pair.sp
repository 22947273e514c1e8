* ==============================================================================
* det_pair.sp  Input and output detectors with their pin taps
* ==============================================================================
* Two square-law NMOS detectors for the gain self-test. The gain reading is
* the ratio of their two readings, so the pair is matched and both halves are
* alike apart from their taps.

.subckt det_pair rfin rfout vbd det_in det_out vdd vss

* ------------------------------------------------------------------------------
* Pin taps
* ------------------------------------------------------------------------------
* The output tap divides about 13 dB more than the input one, so both
* detectors see similar drive at the self-test tone. The input tap is turned,
* its bottom plate on rfin, so that the plate's parasitic loads the pin and
* not the detector gate.
xti    dini   rfin   cap_cmim w=9u l=9u                         ; 9 um for the kit-ng input change at 2.3 GHz
xto    rfout  dino   cap_cmim w=3.4u l=3.4u
xts    dino   vss    cap_cmim w=5.6u l=5.6u

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
xrgi   vbd    dini   vss  rhigh w=0.5u l=8u b=0                 ; 24 kohm, 100x the input tap's reactance at 2.3 GHz
xrgo   vbd    dino   vss  rhigh w=0.5u l=8u b=0

* ------------------------------------------------------------------------------
* Square-law devices
* ------------------------------------------------------------------------------
* Both share one interleaved row whose end strips are xmdi's drains, so the
* junction areas are those of the drawn row and differ between the two.
xmdi   drni   dini   vss  vss  sg13_lv_nmos w=12u l=0.2u ng=6
+      ad=2.88p as=2.28p pd=18.88u ps=14.28u                     ; 2.4 um2 for matching, 14 fF of gate on the tap
xmdo   drno   dino   vss  vss  sg13_lv_nmos w=12u l=0.2u ng=6
+      ad=2.28p as=2.28p pd=14.28u ps=14.28u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xrli   vdd    drni   vss  rppd w=0.5u l=283u b=0                 ; 145 kohm, drain at 0.40 to 0.53 V over the corners
xrlo   vdd    drno   vss  rppd w=0.5u l=283u b=0

* Keep the drain caps even though the filters follow. Without them the drain
* swings at RF and Miller feedback moves the 2.3 GHz reading against 5.8 GHz.
xcdi   drni   vss         cap_cmim w=2.5u l=2.5u                 ; 10 fF
xcdo   drno   vss         cap_cmim w=2.5u l=2.5u

* ------------------------------------------------------------------------------
* Ripple filters
* ------------------------------------------------------------------------------
xrfi   drni   flti   vss  rppd w=0.5u l=195u b=0                 ; 100 kohm, 130 MHz corner with the follower gate
xcfi   flti   vss         cap_cmim w=2u l=2u                     ; 6 fF
xrfo   drno   flto   vss  rppd w=0.5u l=195u b=0
xcfo   flto   vss         cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* Pin drivers
* ------------------------------------------------------------------------------
* A PMOS follower on its own well drives each pad, so the pin settles in
* nanoseconds and not in 145 kohm times the pin load. Its source current is
* a copy of the detector bias, so with TEST low the whole driver is off.
xmbi   pbi    vbd    vss  vss  sg13_lv_nmos w=12u l=0.2u ng=6
+      ad=2.28p as=2.88p pd=14.28u ps=18.88u                     ; copy of xmdi, 6 uA
xpbi   pbi    pbi    vdd  vdd  sg13_lv_pmos w=8u l=0.5u ng=4
+      ad=1.52p as=2.12p pd=9.52u ps=14.12u
xpsi   det_in pbi    vdd  vdd  sg13_lv_pmos w=8u l=0.5u ng=4
+      ad=1.52p as=2.12p pd=9.52u ps=14.12u                      ; weak inversion, 90 mV across it at slow_cold
xmfi   vss    flti   det_in det_in sg13_lv_pmos w=16u l=0.13u ng=8
+      ad=3.04p as=3.64p pd=19.04u ps=23.64u                     ; wide for the least Vgs

xmbo   pbo    vbd    vss  vss  sg13_lv_nmos w=12u l=0.2u ng=6
+      ad=2.28p as=2.88p pd=14.28u ps=18.88u
xpbo   pbo    pbo    vdd  vdd  sg13_lv_pmos w=8u l=0.5u ng=4
+      ad=1.52p as=2.12p pd=9.52u ps=14.12u
xpso   det_out pbo   vdd  vdd  sg13_lv_pmos w=8u l=0.5u ng=4
+      ad=1.52p as=2.12p pd=9.52u ps=14.12u
xmfo   vss    flto   det_out det_out sg13_lv_pmos w=16u l=0.13u ng=8
+      ad=3.04p as=3.64p pd=19.04u ps=23.64u

.ends det_pair
