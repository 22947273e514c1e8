* bias_current.sp  Cascode current of the bias block against IBIAS
* ==============================================================================
.include spice/lna_core.sp
.include spice/out_buffer.sp
.include spice/det_pair.sp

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
* Loads: the core, the buffer and the detector pair
* ------------------------------------------------------------------------------
* Ld and Lg carry no DC in lna_top, nor does Ls, so M1's gate sits on vb1 and
* its source on ground. Lt holds the tank at vdd, and VREAD reads the cascode
* current. The bank is in the 5.8 GHz state, which draws no DC on the tank.
RLD     vb1    gate   1
XCORE   gate   0      tank   vcas   vcas   0      0      0      vdd    0      lna_core
VREAD   vdd    tank   0
XBUF    vdd    out    vbn    vdd    0      out_buffer
RLO     out    0      50
XDET    rfin   rfout  vbd    det_in det_out vdd   0      det_pair
RSI     rfin   0      50
RSO     rfout  0      50

* ------------------------------------------------------------------------------
* Reading
* ------------------------------------------------------------------------------
.tran 2n 1u
.meas tran i_cascode     avg i(VREAD) from=800n to=1u
.meas tran cascode_ratio param='i_cascode/50u'
.meas tran cascode_ma    param='i_cascode*1000'
.end
