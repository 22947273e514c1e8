* bias_current.sp  Cascode current of the bias block against IBIAS
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, reference and TEST
* ------------------------------------------------------------------------------
* Supply and reference ramp up together, so the reading does not rest on an
* operating point that ngspice may have replaced by a transient from zero.
VDD     vdd    0      pwl(0 0 100n {vdd})
IBIAS   vdd    ibias  pwl(0 0 100n 50u)
VTEST   testd  0      0
RTEST   testd  test   1k
XDUT    ibias  test   vb1  vcas  vbn  vbd  vdd  0  lna_bias

* ------------------------------------------------------------------------------
* Cascode M1, M2
* ------------------------------------------------------------------------------
* Ld and Lg carry no DC in lna_top, nor does Ls, so M1's gate sits on vb1 and
* its source on ground. Lt holds the tank at vdd, and VREAD reads the current.
RLD     vb1    gate   1
XM1     casc   gate   0      0    sg13_lv_nmos  w=240u l=0.13u ng=120
+       as=46.20p   ad=45.6p   ps=290.2u  pd=285.6u
XM2     tank   vcas   casc   0    sg13_lv_nmos  w=240u l=0.13u ng=120
+       as=46.20p   ad=45.6p   ps=290.2u  pd=285.6u
VREAD   vdd    tank   0

* ------------------------------------------------------------------------------
* Follower and its sink on vbn
* ------------------------------------------------------------------------------
XMF     vdd    vdd    src    0    sg13_lv_nmos  w=96u  l=0.13u ng=48
+       as=18.84p  ad=18.24p  ps=118.8u  pd=114.2u
XMS     src    vbn    0      0    sg13_lv_nmos  w=96u  l=0.26u ng=48
+       as=18.84p  ad=18.24p  ps=118.8u  pd=114.2u

* ------------------------------------------------------------------------------
* Detectors and pin-driver sinks on vbd
* ------------------------------------------------------------------------------
XRGI    vbd    dini   0      rhigh w=0.5u l=8u b=0
XRGO    vbd    dino   0      rhigh w=0.5u l=8u b=0
XMDI    drni   dini   0      0    sg13_lv_nmos w=12u l=0.2u ng=6
+       ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMDO    drno   dino   0      0    sg13_lv_nmos w=12u l=0.2u ng=6
+       ad=2.28p as=2.88p pd=14.28u ps=18.88u
XRLI    vdd    drni   0      rppd w=0.5u l=283u b=0
XRLO    vdd    drno   0      rppd w=0.5u l=283u b=0

XMBI    pbi    vbd    0      0    sg13_lv_nmos w=12u l=0.2u ng=6
+       ad=2.28p as=2.88p pd=14.28u ps=18.88u
XPBI    pbi    pbi    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=4
+       ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMBO    pbo    vbd    0      0    sg13_lv_nmos w=12u l=0.2u ng=6
+       ad=2.28p as=2.88p pd=14.28u ps=18.88u
XPBO    pbo    pbo    vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=4
+       ad=1.52p as=2.12p pd=9.52u ps=14.12u

* ------------------------------------------------------------------------------
* Reading
* ------------------------------------------------------------------------------
.tran 2n 1u
.meas tran i_cascode     avg i(VREAD) from=800n to=1u
.meas tran cascode_ratio param='i_cascode/50u'
.meas tran cascode_ma    param='i_cascode*1000'
.end
