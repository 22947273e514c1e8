* ==============================================================================
* lna_top.sp  Four-band LNA with match, inductors and detector taps
* ==============================================================================
* fq is the band centre where the inductors have a Q of 10; track=1 holds
* Q at 10 over the whole sweep instead.

.include lna_core.sp
.include lna_bias.sp
.include out_buffer.sp
.include det_pair.sp

.subckt lna_top rfin rfout en0 en1 en2 test ibias det_in det_out vdd vss
+ fq=3.5e9 track=0 qt=10 lt_scale=1 lead_um=30

* ------------------------------------------------------------------------------
* Input match
* ------------------------------------------------------------------------------
* Cb and the shunt Ld form a high-pass section that, with the Lg-Cgs series
* resonance, holds S11 at -8.5 dB or better in every band on both fringe
* bounds. M1's gate-drain fringe, which only one bound carries, moves the
* pin term 20 log10 abs(1 + S11) that the input detector reads. A larger Ld
* and Lg with a smaller Cb lift the kit-ng input resistance at 2.3 GHz from
* about 28 toward 40 ohm, which narrows that term's spread between the
* bounds in the two lowest bands.
XCB     rfin  inx   cap_cmim  w=22u    l=22u
XLD     inx   vb1   ind_q10   l=5.3n  fq={fq}  track={track}
XLG     inx   gate  ind_q10   l=5n    fq={fq}  track={track}
XLS     deg   vss   ind_q10   l=0.85n fq={fq}  track={track}

* 10 pF holds the foot of Ld at RF ground (7 ohm at 2.3 GHz).
XCV     vb1   vss   cap_cmim  w=81u    l=81u

* ------------------------------------------------------------------------------
* Gain stage, tank and buffer
* ------------------------------------------------------------------------------
* Lt is 1.35 nH, since the extracted core and buffer with their whole gate
* fringe put more on the tank than the 5.8 GHz state could take with more.
XLT     tank  vdd   ind_q10   l={1.35n*lt_scale}  fq={fq}  track={track}  q={qt}
XCORE   gate  deg   tank  vcas  decap  en0  en1  en2  vdd  vss  lna_core

* Lead from M2's gate strap to the cascode decap, at 1 nH for each mm of the
* drawn lead. layout/lna_core.py draws 14.7 um to the top plate and 14.5 um
* from the bottom plate to the cascode's tie row, 29.1 um in all, and lead_um
* takes the next 10 um up. About 100 pH would put the decap's series
* resonance at 5.6 GHz, leaving M2's gate inductive above it.
LCAS    vcas  decap  {lead_um*1p}

XBUF    tank  rfout vbn   vdd   vss  out_buffer
XBIAS   ibias test  vb1   vcas  vbn  vbd  vdd  vss  lna_bias

* ------------------------------------------------------------------------------
* Detectors and their taps
* ------------------------------------------------------------------------------
XDET    rfin  rfout vbd   det_in  det_out  vdd  vss  det_pair

* ------------------------------------------------------------------------------
* Supply decoupling and wire loads
* ------------------------------------------------------------------------------
XCD     vdd   vss   cap_cmim  w=115u   l=115u

* Every block's own wiring is extracted, the detector taps' leads among it.
* RFIN and RFOUT keep the routes from the pads to the match, the buffer and
* det_pair, which no block draws.
XWI     rfin  vss   cparasitic  c=20f
XWX     inx   vss   cparasitic  c=10f
* Gate and tank keep only the leads from Lg and Lt to the core's pins.
XWG     gate  vss   cparasitic  c=5f
XWT     tank  vss   cparasitic  c=5f
XWO     rfout vss   cparasitic  c=20f

.ends lna_top
