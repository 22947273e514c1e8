* core.sp  Bias, tank port and switch branches of the drawn core
* ==============================================================================
.include <<header>>
.include <<netlist>>

* ------------------------------------------------------------------------------
* Supply, bias and band code
* ------------------------------------------------------------------------------
VDD     vdd        0     {vdd}
IBIAS   vdd        ibias 50u
VTEST   test       0     0
XBIAS   ibias test vb1 vcas vbn vbd vdd 0 lna_bias

VEN0    en0_drive  0     <<en0>>
VEN1    en1_drive  0     <<en1>>
VEN2    en2_drive  0     <<en2>>
REN0    en0_drive  en0   1k
REN1    en1_drive  en1   1k
REN2    en2_drive  en2   1k

* ------------------------------------------------------------------------------
* Core with its ports held at their DC levels
* ------------------------------------------------------------------------------
* The gate takes vb1 through a 1 H choke and is held at AC ground by 1 F, as
* Ld and Lg hold it at DC. Lt and Ls are DC shorts, so the tank sits at vdd
* and the degeneration node at 0 V.
LFEED   vb1        gate  1
CHOLD   gate       0     1
VDEG    deg        0     dc 0
VTANK   tank       0     dc {vdd} ac 0
* The decap pin joins vcas here with no lead, unlike lna_top's LCAS.
XCORE   gate deg tank vcas vcas en0 en1 en2 vdd 0 lna_core

* One probe current for each branch node
ISW0    0          xcore.<<sw0>>  dc 0 ac 0
ISW1    0          xcore.<<sw1>>  dc 0 ac 0
ISW2    0          xcore.<<sw2>>  dc 0 ac 0

.control
op
<<operating_point>>

set appendwrite
foreach freq <<frequencies>>
  alter vtank acmag = 1
  ac lin 1 $freq $freq
  wrdata tank.txt i(vtank) v(xcore.<<sw0>>) v(xcore.<<sw1>>) v(xcore.<<sw2>>)
  alter vtank acmag = 0

  alter isw0 acmag = 1
  ac lin 1 $freq $freq
  wrdata branch0.txt v(xcore.<<sw0>>)
  alter isw0 acmag = 0

  alter isw1 acmag = 1
  ac lin 1 $freq $freq
  wrdata branch1.txt v(xcore.<<sw1>>)
  alter isw1 acmag = 0

  alter isw2 acmag = 1
  ac lin 1 $freq $freq
  wrdata branch2.txt v(xcore.<<sw2>>)
  alter isw2 acmag = 0
end
.endc
.end
