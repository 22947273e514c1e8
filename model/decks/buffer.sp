* buffer.sp  Follower gain into 50 ohm and its input admittance
* ==============================================================================
.include <<header>>
.include <<netlist>>

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
VDD     vdd    0      {vdd}
IBIAS   vdd    ibias  50u
VTEST   test   0      0
XBIAS   ibias test vb1 vcas vbn vbd vdd 0 lna_bias

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* The input sits at vdd, where Lt holds the tank.
VIN     in     0      dc {vdd} ac 1
XBUF    in     out    vbn  vdd  0  out_buffer
RLOAD   out    0      50
<<loads>>

.control
op
set appendwrite
foreach freq <<frequencies>>
  ac lin 1 $freq $freq
  wrdata buffer.txt i(vin) v(out)
end
.endc
.end
