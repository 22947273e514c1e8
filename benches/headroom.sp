* headroom.sp  Saturation margin of M1, M2 and the follower sink
* ==============================================================================
.include spice/ind_q10.sp
.include spice/lna_top.sp

.param band_ghz   = 3.5
.param from_ghz   = {band_ghz}
.param t_switch   = 1n
.param test_level = 0
.param t_test     = 1n
.include benches/stimulus.inc

RSRC    rfin  0     50
RLOAD   rfout 0     50

XDUT    rfin rfout en0 en1 en2 test ibias det_in det_out vdd 0 lna_top fq={band_ghz*1e9}

* ------------------------------------------------------------------------------
* Saturation probes
* ------------------------------------------------------------------------------
* The extracted blocks split M1, M2 and the sink into unnamed fingers, so
* each is copied by a probe of the same size whose terminals follow its
* nodes. The probes draw their current from the followers, not from the
* amplifier.
EP1D    p1d   0  xdut.xcore.casc  0  1
EP1G    p1g   0  xdut.gate        0  1
EP1S    p1s   0  xdut.deg         0  1
XP1     p1d   p1g  p1s  0  sg13_lv_nmos  w=240u l=0.13u ng=120
+       as=46.20p   ad=45.6p   ps=290.2u  pd=285.6u
EP2D    p2d   0  xdut.tank        0  1
EP2G    p2g   0  xdut.vcas        0  1
EP2S    p2s   0  xdut.xcore.casc  0  1
XP2     p2d   p2g  p2s  0  sg13_lv_nmos  w=240u l=0.13u ng=120
+       as=46.20p   ad=45.6p   ps=290.2u  pd=285.6u
EP3D    p3d   0  xdut.xbuf.src    0  1
EP3G    p3g   0  xdut.vbn         0  1
XP3     p3d   p3g  0    0  sg13_lv_nmos  w=96u  l=0.26u  ng=48
+       as=18.84p   ad=18.24p  ps=118.8u  pd=114.2u

* The operating point is read at the end of a quiet transient, since a failed
* .op would fall back to one anyway.
.control
save @n.xp1.nsg13_lv_nmos[vds] @n.xp1.nsg13_lv_nmos[vdss]
save @n.xp2.nsg13_lv_nmos[vds] @n.xp2.nsg13_lv_nmos[vdss]
save @n.xp3.nsg13_lv_nmos[vds] @n.xp3.nsg13_lv_nmos[vdss]
tran 10p 20n
let m1   = 1000*(@n.xp1.nsg13_lv_nmos[vds] - @n.xp1.nsg13_lv_nmos[vdss])
let m2   = 1000*(@n.xp2.nsg13_lv_nmos[vds] - @n.xp2.nsg13_lv_nmos[vdss])
let sink = 1000*(@n.xp3.nsg13_lv_nmos[vds] - @n.xp3.nsg13_lv_nmos[vdss])
meas tran m1_mv   find m1   at=20n
meas tran m2_mv   find m2   at=20n
meas tran sink_mv find sink at=20n
let headroom_mv = min(m1_mv, min(m2_mv, sink_mv))
print headroom_mv
.endc
.end
