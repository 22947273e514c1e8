* buffer_gain.sp  Follower gain and output match into 50 ohm
* ==============================================================================
.include spice/lna_bias.sp

.param band_ghz = 3.5
.csparam band_hz = {band_ghz*1e9}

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
* Lt holds the tank, and so the input, at vdd. At its peak the tank is about
* 90 ohm in the 2.3 GHz state and 185 ohm in the 5.8 GHz state, and 150 ohm
* stands in for it. The gain is taken from the input pin, so the source sets
* the drive and S22, not the gain.
VIN     drive  0      dc {vdd} ac 1
RSRC    drive  in     150
XDUT    in     out    vbn  vdd  0  out_buffer
RLOAD   out    0      50

* 1 A into the output, in a second run with the drive off, gives the
* follower's output impedance beside the load, and from it S22.
IOUT    0      out    dc 0 ac 0

.control
ac lin 1 $&band_hz $&band_hz
let gain_db = db(v(out)/v(in))
print gain_db

alter @vin[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 $&band_hz $&band_hz
let z_out  = v(out)*50/(50 - v(out))
let s22_db = db((z_out - 50)/(z_out + 50))
print s22_db
.endc
.end
