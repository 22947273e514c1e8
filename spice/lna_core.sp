* ==============================================================================
* lna_core.sp  Cascode gain stage with switched tank capacitors
* ==============================================================================
* Fingers are 2 um wide. Junction areas and perimeters follow the kit's own
* even-finger layout (end diffusions 0.34 um, shared ones 0.38 um), drain inside.

.subckt lna_core gate deg tank vcas decap en0 en1 en2 vdd vss

* ------------------------------------------------------------------------------
* Cascode
* ------------------------------------------------------------------------------
* M1 at 8 mA gives gm near 70 mS, which sets the real part Ls*gm/Cgs of the
* match. At 240 um its saturation voltage stays near 0.2 V at slow_cold.
XM1     casc  gate  deg   vss  sg13_lv_nmos  w=240u l=0.13u ng=120
+       as=46.20p   ad=45.6p   ps=290.2u  pd=285.6u
* M2 as wide as M1 lowers its VGS, so M1 keeps 100 mV above saturation at
* 1.08 V with vcas at vdd. The smaller fixed tank capacitor pays for its drain.
XM2     tank  vcas  casc  vss  sg13_lv_nmos  w=240u l=0.13u ng=120
+       as=46.20p   ad=45.6p   ps=290.2u  pd=285.6u

* M2's gate must stay at AC ground, or it follows the tank through about
* 100 fF of gate-drain capacitance and M2 degenerates the tank. 2 pF
* (14 ohm at 5.8 GHz) cost 1.4 dB of S21 in the 5.8 GHz state. The decap's
* top plate has its own pin beside M2's gate pin, so that lna_top can put the
* drawn lead in series with it as an inductance, which extraction omits.
XCCAS   decap vss   cap_cmim  w=72u l=72u                        ; 8 pF, 3.4 ohm at 5.8 GHz

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* About 940 ohm across Lt. Lt at a Q of 10 loads the tank with 195 ohm at
* 2.3 GHz and 492 ohm at 5.8 GHz, so it takes the larger share of the tank's
* loss in every band and RL trims the rest. No DC flows in RL, since Lt holds
* the tank at vdd.
XRL     tank  vdd   vss   rppd  w=4u l=14u

* ------------------------------------------------------------------------------
* Band capacitors
* ------------------------------------------------------------------------------
* The two fringe bounds differ by about 100 fF on the tank. The fixed part
* puts the 5.8 GHz state midway between them (about 6 % low with the whole
* fringe and 5 % high on the kit-ng netlist at the worst corners).
* XRCF in series makes XCF lossy where it matters most. Its parallel
* equivalent falls as 1/omega^2, about 600 ohm at 5.8 GHz against some
* 4 kohm at 2.3 GHz, which takes about 2 dB off the 5.8 GHz band and 0.5 dB
* off the lowest. The effective capacitance drops by a third at 5.8 GHz,
* which pays for the wider follower's gate on the tank.
XCF     tank  cfb   cap_cmim  w=8u    l=8u
XRCF    cfb   vss   vss   rppd  w=2u l=1.6u b=0                  ; 240 ohm

* Bottom plate (MINUS) faces the switch so its parasitic stays in the branch.
* XC1 and XC2 put the two lowest bands about 2 % above the midpoint of the
* bounds, where the slow corners' low tank costs more gain than the fast
* corners' high one does. That narrows the good parts' spread of S21 there.
XC0     tank  sw0   cap_cmim  w=25.1u l=27.35u
XC1     tank  bot1  cap_cmim  w=28.5u l=32.25u
XC2     tank  sw2   cap_cmim  w=17u   l=20.15u

* About 1.7 ohm in series with XC1 takes 0.3 to 0.4 dB off the strongest
* parts of the 2.3 and 2.5 GHz states, and no other state, so that they
* clear the upper window edge. It costs the weakest up to 0.7 dB.
XRS1    bot1  sw1   vss   rsil  w=12u l=1.6u b=0

* Switch widths give a branch Q of 10 or more in the band each one sets.
XS0     sw0   g0    vss   vss  sg13_lv_nmos  w=136u l=0.13u ng=68
+       as=26.44p  ad=25.84p  ps=166.44u pd=161.84u
XS1     sw1   g1    vss   vss  sg13_lv_nmos  w=148u l=0.13u ng=74
+       as=28.72p  ad=28.12p  ps=180.72u pd=176.12u
XS2     sw2   g2    vss   vss  sg13_lv_nmos  w=48u  l=0.13u ng=24
+       as=9.72p   ad=9.12p   ps=61.72u  pd=57.12u

* Gate feeds of 20 kohm float the gates at RF, so an on switch is not
* loaded by its driver. From a 10 kohm EN driver the gain takes up to 44 ns
* to settle to 0.1 dB at slow_cold.
XRG0    en0   g0    vss   rhigh  w=0.5u l=7u
XRG1    en1   g1    vss   rhigh  w=0.5u l=7u
XRG2    en2   g2    vss   rhigh  w=0.5u l=7u

* Off drains go to vdd through 25 kohm from the inverted enable, which
* reverse biases the junction and shrinks the off-branch residue.
XRD0    enb0  sw0   vss   rhigh  w=0.5u l=8.4u
XRD1    enb1  sw1   vss   rhigh  w=0.5u l=8.4u
XRD2    enb2  sw2   vss   rhigh  w=0.5u l=8.4u

* ------------------------------------------------------------------------------
* Enable inverters
* ------------------------------------------------------------------------------
XIN0    enb0  en0   vss   vss  sg13_lv_nmos  w=1u l=0.13u ng=2
+       as=0.34p  ad=0.19p  ps=3.36u  pd=1.76u
XIP0    enb0  en0   vdd   vdd  sg13_lv_pmos  w=2u l=0.13u ng=2
+       as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
XIN1    enb1  en1   vss   vss  sg13_lv_nmos  w=1u l=0.13u ng=2
+       as=0.34p  ad=0.19p  ps=3.36u  pd=1.76u
XIP1    enb1  en1   vdd   vdd  sg13_lv_pmos  w=2u l=0.13u ng=2
+       as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
XIN2    enb2  en2   vss   vss  sg13_lv_nmos  w=1u l=0.13u ng=2
+       as=0.34p  ad=0.19p  ps=3.36u  pd=1.76u
XIP2    enb2  en2   vdd   vdd  sg13_lv_pmos  w=2u l=0.13u ng=2
+       as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u

.ends lna_core
