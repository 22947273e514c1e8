=======================
alolna4 Design Notes
=======================

Each design failure met while building alolna4 is kept here with its cause
and its fix. Figures come from the schematic unless a note says otherwise,
and each names the run that made it.

1 Circuit
=========

1.1 Kit resistors and thermal noise
-----------------------------------

Before the noise figure was trusted, benches/resistor_noise.sp was run on a
lone rppd (1 um by 10 um) and a lone rhigh (1 um by 10 um), each on its own
1 A AC current source. Its figure is the resistor's output noise power over
4kTR of an ideal resistor of the same value at the same temperature. The
scratch run at typical (ngspice 45, mos_tt, res_typ) gave 0.9999 for rppd
(2639 ohm) and 0.9974 for rhigh (14.9 kohm), so both r3_cmc models make full
thermal noise and nf_db needs no estimate beside it. The bench runs at every
corner in CI and prints rppd_noise_ratio and rhigh_noise_ratio.

1.2 Tank centre far above every band
------------------------------------

With the branch capacitors sized from the plan's table and no fixed
capacitor, the 5.8 GHz state peaked at 8.0 GHz in a scratch AC run of the
core at typical. The plan assumed 150 fF of fixed device and wire
capacitance, but M2's drain (drain inside its fingers), the follower gate
and the rppd load add far less. A fixed cap_cmim (XCF) tops the tank up, and
its size was trimmed so that all four peaks sit within 2% of their centres.

1.3 Input match too narrow at 2.3 GHz
-------------------------------------

The first guess (Lg 4 nH, Ls 0.4 nH, Ld 3 nH, Cb 1.5 pF) gave S11 of -4.2 dB
at 2.3 GHz and -5.3 dB at 2.5 GHz in a scratch S-parameter run. A grid
search over Lg, Ls, Ld and Cb, with every inductor at a Q of 10, found
Lg 5 nH, Ls 0.8 nH, Ld 5 nH and Cb 0.85 pF, which keeps S11 at -10 dB or
better in all four bands. The larger Ls also takes about 1 dB of gain off,
which leaves room below 20 dB at fast_cold.

1.4 M1 in triode at slow_cold
-----------------------------

With M2 at half the width of M1 and vcas at vdd, a scratch DC run at ss,
-40 C and 1.08 V put M1's VDS at 0.19 V for 8 mA, below its saturation
voltage of 0.24 V. Because vcas can't rise above vdd, the headroom must come
from a smaller VGS of M2 and a smaller saturation voltage of M1. Both are
now 240 um wide, which gives M1 0.32 V of VDS against 0.20 V of saturation
voltage in the same run. M2's wider drain eats into the fixed tank
capacitance, so XCF was made smaller to keep the tank centres.

1.5 Follower sink in triode at slow_cold
----------------------------------------

The first follower (64 um) and sink (48 um, 0.26 um long) left the sink
10 mV above saturation in the headroom bench at slow_cold in the 5.8 GHz
state. The follower's VGS of 0.8 V at that corner leaves the sink too little
drain voltage. Both are now 96 um wide, which gives 0.33 V of VDS against a
saturation voltage of 0.21 V in a scratch DC run at that corner.

2 Benches
=========

2.1 Constants in parameter expressions
--------------------------------------

ngspice knows no pi in a .param expression, so ind_q10 failed to load. Its
loss resistor is written with the number 62.831853 (ten times 2 pi).

2.2 Saturation voltage in a measure
-----------------------------------

A .meas with par() of device vectors such as @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
stops ngspice with an undefined parameter. The headroom bench computes the
margins in its control block and measures those vectors instead.

2.3 Stability sweep short of 15 GHz
-----------------------------------

A decade sweep of 60 points a decade from 0.5 GHz ends at 14.64 GHz, and the
post script rightly refused it. The sweep is linear in 50 MHz steps, so its
last point is 15 GHz.

2.4 Behavioural source in the detector sweep
--------------------------------------------

A pwl() inside a B source stopped ngspice at its parse-tree check. The
stepped tone is now a chain of sine sources that start at each step, each
with the phase that keeps it in step with the first.
