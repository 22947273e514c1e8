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
corner in CI under the project's rows rppd_thermal_noise and
rhigh_thermal_noise, which hold each ratio between 0.95 and 1.05.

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

1.6 Detector reading below the self-test's wish
------------------------------------------------

The aim for the input detector was 0.4 mV at -40 dBm at every corner, so
that the self-test tone gives a wide margin over its 8-code floor. Block
runs of the detector on a 50 ohm source with a 40 fF tap (scratch decks,
ngspice 45) read 0.31 mV at typical, 0.25 mV at slow_hot and 0.40 mV at
fast_cold. The tap divides to 0.74, the weak-inversion slope is 1.4, and the
detector's own output resistance is near its 110 kohm load, which halves
the gain, while the 5 ns filter limit caps that load. A cascoded detector
read about 45% more, but the spread of the two-detector ratio over 10
mismatch samples rose from 0.08 dB to 0.53 dB, so it was dropped. Every
corner clears the 0.2 mV budget, which is now a row. A 60 to 80 fF input
tap would add about 1.5 dB of reading against the 0.015 reflection budget.

1.7 Detector ratio moving with the band
---------------------------------------

Without a capacitor at the detector drain, the drain swings at RF and Miller
feedback through the gate capacitance moved the 2.3 GHz reading 0.2 dB
against the 5.8 GHz one. A 10 fF cap_cmim at the drain holds it, and the
ratio now moves by 0.04 to 0.11 dB between the two bands at every corner.

1.8 M1 current over the corners
-------------------------------

The mirror that feeds the PMOS reference sits at VDD less the PMOS diode
voltage, 0.39 V at slow and 0.71 V at fast, against 0.55 to 0.66 V on the
IBIAS diode, so M1 runs 7.0 mA at slow_cold and 8.85 mA at fast_cold in the
block runs. At fast_cold the M2 replica also leaves saturation. A resistor
level shift and a reference cascode both made the corners worse. The gain,
noise and headroom rows hold at every corner, so the spread is kept and
noted here.

1.9 Replica fingers
-------------------

The M1 and M2 replicas were first 6 um with three fingers, to keep 200 uA at
1/40 of the 240 um devices. They are now 4 um with two fingers at 133 uA,
1/60 of M1 and M2, so every device has an even finger count and its drain
inside, as the junction areas assume.

1.10 A stalled mismatch run
---------------------------

One block-level mismatch run (seed 3), made while the replicas had three
fingers, stopped advancing for 18 minutes and was killed. Its cause
was not found. Every later run, with the final files, finished normally.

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

2.5 Rows on a bench with no supply
----------------------------------

The first CI run with the resistor noise rows ended in SIGNOFF FAIL, because
the resistor_noise deck never uses {vdd} while every corner sets it. The lone
resistors have no supply, so each of those rows now says in its reason that
vdd does not bear on it.

2.6 Conversion ratio taken on an older bias
-------------------------------------------

The first conversion ratio (-10.397 dB) was taken before the bias replicas
got their final even finger counts. The CI run on commit 97e2787 read a gain
error of -0.0065 dB at typical in the 3.5 GHz band, so the ratio was taken
again from that run's raw_db and pins_db (-10.4035 dB).

2.7 A bracket run that a missed row stopped
-------------------------------------------

The first `make bracket` stopped after its second run, because
`signoff sim` exits with status 1 when a row misses, which is what the
kit-ng netlist was run to show. tools/runs.py now accepts that status where
the caller asks for it, and bracket.py then fails on any figure that the
run did not write.

2.8 Two extractions at once
---------------------------

`make settling` and `make bracket`, started together, both found the
extraction older than layout/merge_fingers.py and both ran `signoff
extract`. The second stopped with 'another run is using
build/signoff/lna_core.extract'. Targets that depend on extract are now
started one after another once the extraction is fresh.

2.9 A bench parameter that the stimulus file set again
-------------------------------------------------------

The settling bench set en_ohm to 10 kohm and en_edge to 2 ns before it
included benches/stimulus.inc, which sets 1 kohm and 100 ps. ngspice keeps
the last definition of a parameter wherever it stands in the deck, so the
bench ran with the control register's driver, and the datasheet and the
RV-9 record gave its 35 ns at slow_cold as the 10 kohm figure. The two
lines now follow the include. Rerun with the 10 kohm driver (``signoff sim
tools/plots.toml settling`` at the four corners, commit 78f3931), the
worst settling to 0.1 dB is 44 ns at slow_cold in the 2.5 GHz state. The
changes that turn a switch on are the slow ones.

3 Layout
========

3.1 Pin box outside its strap
-----------------------------

The first drawing of lna_core failed the kit's KLayout DRC on rule Pin.f_M2
(`signoff run signoff/lna_core.toml --only drc,lvs`). The gate and vcas pin
boxes began at the edge of the active area, 0.34 um left of the Metal2 strap
that they label. The pin boxes now lie inside their straps.

3.2 Wiring capacitance on tank and gate
---------------------------------------

`signoff extract signoff/lna_core.toml` on the first drawing gave 71.4 fF of
wiring on tank, 36.5 fF on gate and 293 fF in all. The vcas Metal2 strap ran
0.55 um from the tank drain strap, the gate strap was wide and close to deg,
and the TopMetal1 tank bus was a 6 um slab. The vcas strap was dropped (its
pin sits on the Metal1 gate bar of M2), the gate strap was narrowed to
0.9 um and moved away from deg, and the bus became a strip with 6 um tabs to
the capacitors. Tank fell to 66.4 fF, gate to 33.2 fF and the total to
280 fF in the same extraction.

3.3 Tank centres far low on the extracted core
----------------------------------------------

With the schematic's bank and Lt of 2 nH, the extracted core put the
5.8 GHz state 12.6 to 14.0 % below its centre at the four corners (tank row
of `signoff run signoff/lna_core.toml`), against +0.2 % on the schematic.
Rerunning the typical 5.8 GHz point three ways gave 5.810 GHz on the
schematic, 5.622 GHz on the extracted devices without their wiring and
5.029 GHz on the whole extraction, so about 26 fF came from the devices
simulated finger by finger and about 100 fF from wiring. Most of the wiring
is the coupling between the source and drain strips inside the 120-finger
cascode (33 fF from tank to casc) and the switch drain nets, which sit in
series with much larger branch capacitors. Taking XCF out could not give
back more than about 55 fF, and a narrower M2 would cost M1 its headroom
(note 1.4).

Lt is now 1.5 nH, so the 5.8 GHz state needs 502 fF rather than 376 fF.
Each branch capacitor and its switch were scaled by the capacitance that
its band now needs (switches of 136, 148 and 48 um), and the estimated wire
loads on gate and tank in lna_top fell from 10 and 15 fF to 5 fF each for
the leads to Lg and Lt. The lower Lt took about 1.5 dB of gain, so RL went
from 380 to about 560 ohm (8.2 um of rppd), which brought S21 at typical
back to 13.6 to 14.0 dB. The final trim is given in note 3.7.

3.4 Headroom probes lost in extraction
--------------------------------------

The headroom bench read VDS and VDSAT of M1 and M2 by device name. The
extracted core has one unnamed device per finger, and the bench stopped
with 'no such vector'. Each of M1 and M2 is now copied by a probe device of
the same size whose terminals follow the core's nodes through voltage
followers, and the probe's VDSAT is read. On the schematic at slow_cold in
the 5.8 GHz state, the probe and the device itself both gave 138.12 mV of
margin for M1 (a scratch copy of the bench that printed both).

3.5 Kit-rule figures tied to the netlist
----------------------------------------

`signoff run signoff/lna_core.toml` first refused the kit-rule bench,
because its command never read $SIGNOFF_NETLIST, so its figures could not be
shown to be this circuit's. The script now takes the extracted netlist too
and fails unless the GDS's top cell is a subcircuit there whose ports are
exactly the port labels of the top cell.

3.6 Two kit rules that the kit's deck passes
--------------------------------------------

While the kit-rule script was tested, the kit's run_drc.py (tables metal1
and latchup) was run on small drawn cases. Two wide Metal1 lines 0.21 um
apart were not flagged under M1.e, since the deck checks a layer's wide
part against the layer with shielding, and the same form is used for the
other metals. Its LU.b grows ties in 0.5 um octagon steps, so an N+ corner
20.1 um from a tie on the diagonal passed. layout/kit_rules.py measures both
rules exactly, so its rows stand beside the kit's DRC.

3.7 Two extractions of the same core
------------------------------------

Magic's netlist of the core holds one device for each of its 418 fingers.
A transient of the whole amplifier on it ran about nine times slower than
on the schematic: the detector bench at typical in the 3.5 GHz band took
7 min 57 s against 37.6 s, and a 40 ns cut of the same deck took 64.2 s
against 7.3 s once the fingers were merged (scratch runs, one thread each).
A CI run on that netlist would have taken close to an hour on 8 cores.

layout/merge_fingers.py (make extract) therefore merges the fingers that
share model, size, gate, bulk and their two diffusion nets into one device
with ng fingers, sums the junction areas and perimeters at their own nets,
and keeps every wiring capacitance of Magic's netlist. The merged devices
come out with exactly the junction areas of the schematic (46.2 and
45.6 um2 of source and drain for M1, for example).

The two netlists do not carry the same gate capacitance. The kit's sg13_lv
model cards set the outer fringe cfrw to 2e-16/ng (NMOS) and 1e-16/ng
(PMOS), and PSP takes each finger's fringe as cfrw times its width in um and
adds the fingers up. A device of ng fingers therefore carries 1/ng of the
gate-to-source and gate-to-drain fringe that its fingers carry as
one-finger devices, which is what Magic's netlist holds. One device shows
it: M2's size (240 um, l = 0.13 um) at typical, gate at 0.9 V, source at
0.3 V and drain at 1.2 V, had 134.7 fF of drain capacitance at 5.8 GHz as
one ng=120 device and 182.9 fF as 120 one-finger devices (scratch AC run,
ngspice 45). The first merged netlist thus carried about 48 fF less on each
side of M1 and M2 than Magic's, and the bank had been centred between the
two (commit 0e0c17f), which left the per-finger netlist with S11 of
-6.6 to -7.4 dB in the 5.8 GHz state.

The merge now adds back what the kit's ng scaling drops, as one
gate-to-drain and one gate-to-source capacitor for each merged device of
cfrw(1) w (1 - 1/ng), with cfrw read from the kit's parameter file. The same
M2 then had 182.3 fF in the scratch run above. make fringe-compare (a step
of make check) simulates the tank and sparam benches at typical in every
band state on both netlists and fails beyond 0.5 % of tank centre or 0.3 dB
of S11 or S21. On the retuned core and drawn buffer (commit 09e13f5) the
merged netlist lay within 0.009 % of centre, 0.19 dB of S11 (2.3 GHz state,
at -24 dB) and 0.024 dB of S21 of Magic's. The schematic blocks (bias and detectors)
are still simulated with the kit's own ng scaling.

3.8 Output buffer drawn
-----------------------

layout/out_buffer.py draws the follower and its sink side by side under
the 6 pF XCO, with one 2 um src strap on Metal1 to Metal4 along both that
climbs to a TopMetal1 sheet into the top plate, and one substrate tie row
under both gate bars. The first drawing passed the kit's DRC, LVS and the
kit-rule rows (`signoff run signoff/out_buffer.toml`). Magic gave 13.9 fF of
wiring on in, 71.9 fF on src and 46.4 fF on out, which now comes from the
extraction. The estimated loads of lna_top stay, since they stand for the
leads from Lt to the tank pin and from the buffer to the RFOUT pad.

The buffer's own bench first fed the follower through 560 ohm, the load
resistor, on the idea that the tank looks like RL at its peak. The tank
bench gives about 90 ohm in the 2.3 GHz state and 185 ohm in the 5.8 GHz
state, so the bench now feeds it through 150 ohm. The gain row is read from
the input pin and did not move, but the printed S22 holds only for a source
near the tank's own.

3.9 Headroom probe lost with the drawn buffer
---------------------------------------------

With out_buffer simulated from its merged extraction, the headroom bench
stopped with 'no such vector', because the sink is now an unnamed merged
device. The sink is copied by a probe whose terminals follow src and vbn,
as M1 and M2 already were (note 3.4).

4 Review Repairs
================

4.1 Follower pull-up nearly off at slow_cold
--------------------------------------------

The first DET pin driver was a PMOS follower with a 30 kohm pull-up. At
slow_cold the follower's VGS was 0.46 V, which left 69 mV across the
pull-up (2.3 uA), and the pin took about 150 ns to turn on (detector bench,
slow_cold, 2.3 GHz, on the schematic). The pull-up is now a PMOS mirror fed
by a copy of the detector device from VBD, the follower is 16 um wide and
the detector load is 145 kohm. With TEST low VBD is at ground, so the whole
driver carries no current.

4.2 Tone-off window inside the turn-on
--------------------------------------

With the buffered pins, the old tone-off window (80 to 100 ns) still held
the tail of the 0.5 V fall of the detector drain after TEST rose. At
slow_cold in the 2.3 GHz band the input reading came out at 0.85 mV and the
gain error at -1.87 dB (schematic). The windows now follow from the loaded
time constant of the pin, 8.9 ns at slow_cold: the tone-off window opens
18 time constants after TEST, and the tone-on window 8 time constants after
the tone starts.

4.3 A larger detector load did not raise the reading
----------------------------------------------------

Raising the detector load from 125 to 145 kohm moved the input reading at
slow_hot, 2.3 GHz only from 0.1975 to 0.199 mV, because drain-induced
barrier lowering keeps the detector's own output resistance far below its
load. The input tap went from 40 fF to 54 fF (XTI 6 um square) instead,
which gave 0.227 mV on the schematic, and the conversion ratio was taken
again with make calibrate (-11.0313 dB, from raw_db 1.700875 and pins_db
12.732216, typical, 3.5 GHz, schematic). The retuned input match had also
lowered the drive at the input pin at 2.3 GHz (0.308 to 0.247 mV at
typical), which the same tap makes up.

4.4 Detector sweep over its time budget
---------------------------------------

With 70 ns steps the stepped sweep took 91 to 100 s a run. A larger
maximum time step did not help, because reltol sets the step. Steps of
60 ns, read 50 ns after each step starts (5.6 time constants at slow_cold),
take 64 to 72 s, and a scratch run with 70 ns of settling gave the same
readings within 0.2 %.

4.5 Input match with no room for extraction
-------------------------------------------

S11 in the 5.8 GHz state was -7.21 dB at slow_hot on the schematic and
-6.94 dB with 30 fF more at the gate and 15 fF more at deg. Stepping one
element at a time (scratch decks, 5.8 GHz state, worst corner) showed Lg as
the strong knob (3.5 to 5.5 nH moved S11 from -14.1 to -5.8 dB), Ls as the
second (0.6 nH -5.8 dB, 1.0 nH -8.2 dB), while Ld moved it little and a
smaller Cb lost the 2.3 GHz match. Lg went to 4 nH and Ls to 1 nH. On
Magic's per-finger extraction, `signoff sim signoff/alolna4.toml sparam
--samples 0` then gave -9.84 dB in the 5.8 GHz state at slow_hot, the worst
of any band and corner (circuit of commit c8c6cf0).

4.6 Match moved by the merged extraction
----------------------------------------

The merged netlist (note 3.7) carries less gate capacitance on M1, which
moved the match up in frequency. With Lg 4 nH and Ls 1 nH, the first
`signoff run signoff/alolna4.toml` on it gave -20 to -22.6 dB in the
5.8 GHz state but -8.2 dB at 3.5 GHz, and the input detector read only
0.149 mV at slow_hot, 2.3 GHz, because the input impedance there had fallen
below 50 ohm and the pin swing with it. Scratch sweeps of the sparam bench
at the four corners and the detector bench at slow_hot showed that Lg moves
the 2.3 GHz reading little (0.152 to 0.160 mV for 4.3 to 5 nH) while Ld
moves it strongly (0.30 mV at 6 nH, but S11 of -7.1 dB at 3.5 GHz). Lg
5 nH, Ld 5.5 nH and Ls 0.9 nH were taken: worst S11 -8.76 dB (3.5 GHz),
-10.88 dB in the 5.8 GHz state and 0.242 mV at slow_hot, 2.3 GHz, before the
larger input tap of section 5.

4.7 Match and tank on the whole gate fringe
-------------------------------------------

With the fringe restored (note 3.7) and the follower's own fringe on the
tank, the design of commit 7705a0e gave S11 of -7.16 dB in the 5.8 GHz
state at slow_hot and -7.31 dB at slow_cold, which misses the project's
row input_match_5g8, and tank centres of -7.06 % at slow_hot and -4.99 % at
fast_cold in that state (scratch copy, follower fringe as two 18.8 fF
capacitors). M1's gate carries about 48 fF more to its source and to its
drain, which moves the Lg-Cgs resonance down, and the tank carries about
60 fF more than the 5.8 GHz state can take with Lt at 1.5 nH.

Stepping Lg and Ls at the four corners (sparam bench) gave a worst 5.8 GHz
S11 of -8.71 dB for Lg 4.5 nH and -10.83 dB for 4 nH at Ls 0.9 nH, and
-11.59 dB for Lg 4 nH with Ls 1 nH, while the worst of the other bands
fell from -10.2 to -10.0 dB (3.5 GHz, fast_cold). Lg 4 nH and Ls 1 nH were
taken. The input detector still reads 0.40 mV at slow_hot, 2.3 GHz and
0.36 mV at fast process, 85 C and 1.08 V.

The tank had to lose about 60 fF in the 5.8 GHz state. XCF is only about
47 fF, and a narrower M2 would cost M1 the headroom of note 1.4 (124 mV at
slow_cold against the 100 mV row), so Lt moved, from 1.5 to 1.35 nH, which
lifts every band by about 5.4 %. XCF went to 5.5 um square, and the branch
capacitors grew to bring the lower bands back (XC0 25.1 by 27.35 um, XC1
31.2 by 32.7 um, XC2 18.3 by 19.8 um), each scaled by the share of the
band's capacitance that it sets. The switches were kept, so each branch Q
fell by the same 5 to 14 %. A lower Lt at a Q of 10 also lowers the tank's
loss resistance (195 ohm at 2.3 GHz), which took about 1 dB of gain, so RL
went from 8.2 to 14 um of rppd (about 940 ohm) and gave back 0.3 to
0.5 dB. On the retuned core and the drawn buffer, `signoff sim
signoff/alolna4.toml tank sparam noise headroom power stability` over the
four corners (commit 6dc4954) gave S21 of 10.48 to 15.28 dB, S11 of
-9.05 dB at worst (fast_cold, 3.5 GHz) and -9.34 dB in the 5.8 GHz state
(slow_hot), NF of 3.18 dB at most, tank centres of -4.94 to +4.30 %, K of
6.64 at least, headroom of 124.16 mV and 13.58 mW.

4.8 Cascode gate that followed the tank
---------------------------------------

After the retune of note 4.7, the model bench read its gain 0.93 dB above
the transistor S21 at typical and 1.29 dB at fast_cold in the 5.8 GHz
state, beyond the model_gain row's 1 dB (``signoff sim signoff/alolna4.toml
model``, commit fb5ec32). With the restored fringe taken out of the core
again the error fell to 0.02 dB, and taking out M1's gate-to-drain or M2's
gate-to-tank fringe alone halved it. A scratch copy with vcas held by 1 F
read 2.0 dB more S21 in that state, so the amplifier itself was losing
gain. M2's gate sat on 2 pF (14 ohm at 5.8 GHz) and followed the tank
through about 100 fF of gate-drain capacitance, so M2 degenerated its own
tank, while the model holds vcas at AC ground. The cascode-gate capacitor
xccas went to 72 um square (8 pF). S21 in the 5.8 GHz state rose by 1.4 dB
at typical, and the model gain error became -0.21 to +0.17 dB over the
corners and bands (``signoff sim signoff/alolna4.toml tank sparam noise
headroom power stability model``, commit 0f1de0a).

5 Crossings
===========

`make crossings` runs the headroom, power, tank, sparam, noise and detector
benches once in all four band states at the corners of tools/crossings.toml,
which the sign-off corners skip, on both fringe bounds. The run below was
made on commit b0f9170 with every block from its extraction (``make
crossings CROSS_JOBS=8``, 25 minutes on eight cores). The table gives the
worst figure of each bench at each crossing: S11 is the worst of the four
bands, the input reading is the least at -40 dBm, the input change the
least at the -25 dBm tone, and the last column the least
window_accept_margin (a good part's distance inside its window less the
mismatch shift, windows of the record of commit b0f9170).

.. list-table::
   :header-rows: 1

   * - Crossing and netlist
     - Headroom (mV)
     - Power (mW)
     - Tank (%)
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - Input reading (mV)
     - Input change (mV)
     - Accept margin (dB)
   * - ss, -40 C, 1.32 V, wcs, fringe
     - 334.9
     - 17.93
     - -6.06 to -3.21
     - 13.56 to 15.26
     - -9.47
     - 2.59
     - 0.800
     - 24.63
     - 2.59
   * - ff, 85 C, 1.08 V, bcs, fringe
     - 214.8
     - 14.38
     - -6.93 to 5.02
     - 11.92 to 13.22
     - -8.50
     - 3.58
     - 0.306
     - 9.54
     - 0.53
   * - ff, 85 C, 1.08 V, wcs, fringe
     - 214.8
     - 14.38
     - -6.74 to -3.95
     - 11.55 to 12.47
     - -8.59
     - 3.73
     - 0.356
     - 11.10
     - 0.95
   * - ss, 85 C, 1.08 V, bcs, fringe
     - 115.1
     - 13.24
     - -7.03 to 5.25
     - 11.69 to 12.65
     - -8.33
     - 3.70
     - 0.334
     - 10.40
     - -0.01
   * - ss, -40 C, 1.08 V, bcs, fringe
     - 124.2
     - 13.11
     - -6.60 to 5.63
     - 13.00 to 14.14
     - -8.57
     - 2.63
     - 0.570
     - 17.97
     - 1.40
   * - ff, -40 C, 1.32 V, wcs, fringe
     - 416.4
     - 19.14
     - -6.18 to -3.44
     - 13.50 to 15.37
     - -9.33
     - 2.56
     - 0.682
     - 21.06
     - 2.53
   * - ss, -40 C, 1.32 V, wcs, kit-ng
     - 334.9
     - 17.93
     - -2.87 to 4.79
     - 15.98 to 16.39
     - -9.12
     - 2.02
     - 0.468
     - 14.57
     - -0.93
   * - ff, 85 C, 1.08 V, bcs, kit-ng
     - 214.8
     - 14.38
     - 3.22 to 6.74
     - 13.03 to 14.79
     - -8.34
     - 3.21
     - 0.230
     - 7.19
     - 2.91
   * - ff, 85 C, 1.08 V, wcs, kit-ng
     - 214.8
     - 14.38
     - -3.46 to 3.74
     - 13.51 to 14.39
     - -9.35
     - 2.85
     - 0.208
     - 6.52
     - 2.03
   * - ss, 85 C, 1.08 V, bcs, kit-ng
     - 115.1
     - 13.24
     - 3.20 to 6.98
     - 12.29 to 14.70
     - -8.20
     - 3.29
     - 0.246
     - 7.69
     - 2.87
   * - ss, -40 C, 1.08 V, bcs, kit-ng
     - 124.2
     - 13.11
     - 3.76 to 7.32
     - 13.65 to 15.73
     - -8.43
     - 2.38
     - 0.451
     - 14.23
     - 2.06
   * - ff, -40 C, 1.32 V, wcs, kit-ng
     - 416.4
     - 19.14
     - -3.00 to 4.75
     - 15.91 to 16.54
     - -9.45
     - 2.00
     - 0.414
     - 12.91
     - -0.91

Three things miss at the crossings, and signoff/pending lists them. The
kit-ng 2.3 GHz part at -40 C and 1.32 V with slow passives reads above its
window (margin -0.93 dB at ss and -0.91 dB at ff). Slow passives put that
tank near its centre, where the fast corners' bank sits 7 % high, and cold
at 1.32 V gives the most gm, so S21 reaches 16.39 dB there against 15.19 dB
at the sign-off corners, and the reading passes the upper edge, which the
20 dB parts of the sign-off corners set. The fringe 2.3 GHz part at ss,
85 C, 1.08 V with fast passives lies 0.178 dB inside its window and
-0.012 dB after the mismatch shift. Supply power at ff, -40 C, 1.32 V is
19.14 mW on both bounds, against the specification's 18 mW, which binds at
typical (16.06 mW).

Every other row held. The input readings of the kit-ng netlist, which
missed at the hot crossings in the run on commit 7a51c84, now read
0.208 mV at least (ff, 85 C, 1.08 V, slow passives), and the least input
change at the tone is 6.52 mV at the same crossing. The logs are written
to build/crossings/ and are not kept.

6 Self-Test Logic
=================

6.1 Self-test tone too weak for the code floor
----------------------------------------------

The plan's -30 dBm tone gives a least input change near 2.8 mV over the
corners, 8.8 codes at the 1.32 V code size, which is not twice the 8-code
floor. The detectors stay square law to within 1 % up to -25 dBm, so the
tone went to -25 dBm. The detector bench at that tone read 8.94 mV at least
over the four corners and 6.87 mV at fast process, 85 C and 1.08 V
(extracted core, circuit of commit c0c65c2), and the rows
selftest_input_change and selftest_input_change_ff_hot now hold it.

6.2 Upper window multiple rounded outward
-----------------------------------------

UPPER = 1685 read 20.002 dB with the bench's conversion ratio of
-11.81875 dB, so a part just above the specification's gain passed. The
testbench's window-edge cases failed with it. UPPER is now 1684
(19.9998 dB), rounded inward from the exact ratio.

6.3 ADC select moved during a handshake
---------------------------------------

adc_sel changed on the same edge on which adc_req fell, while adc_valid was
still high, so the ADC could have sampled the other pin. Every case of the
first testbench run failed its adc_select check. adc_sel now moves one edge
before adc_req rises, and only once adc_valid has been seen low.

6.4 Enum ternary in Icarus
--------------------------

Icarus Verilog 13 rejected a conditional expression between two enum
states without an explicit cast. The next state is now chosen by if and
else, which Icarus and Yosys both read.

6.5 Yosys's own reader and the stock flow
-----------------------------------------

The stock flow reads Verilog with Yosys's own front end by default, which
stopped at the sequencer's function with a return statement. The flow now
sets SYNTH_HDL_FRONTEND to slang, the reader with which the sequencer was
first synthesised. The first routed run took 11 min 25 s on two
cores, most of it in detailed routing on the platform's tracks, which miss
the cells' pin grid. The flow now gives its own tracks (0.48 um by
0.42 um) and a global-routing adjustment of 0.3.

6.6 Benches that only write files
---------------------------------

`signoff sim` adds every row's own points to the bench that it runs, so a
detector sweep at typical also started runs at 85 C and 1.08 V. The
datasheet's detector curve therefore runs the detector deck under another
bench name in tools/plots.toml, which no row uses. A deck that prints no
figure draws a note from `signoff sim`, so the Touchstone deck prints its
number of frequency points.

6.7 Pair check on the gain readings
-----------------------------------

The first pair check compared the gain readings, out over in, of the
2.3 and 2.5 GHz states at the two tones, which takes eight ADC changes.
Its separation was only 1.66 dB at fast_cold against 2.56 dB in S21,
because the input match moves with the tank state through the cascode
(0.9 dB of the difference at fast_cold), and with one code of error on each
change no guard separated every good part from every stuck S2 (margins of
-0.015 and -0.014 dB, make selftest-runs on commit fb5ec32). The check now
takes the four output changes alone. Each factor compares the two states at
one tone, so the tester's source power cancels without the input readings,
and the separation equals the S21 figure. The guard is 1.386 dB, with
margins of 0.527 dB for a good part and 0.526 dB for a stuck S2 (make
selftest-runs on commit 57cc0a3).

6.8 Stuck S2 that leaves its band unflagged
-------------------------------------------

With S2 stuck on at fast_cold, the 3.5 GHz band reads the state 101 at its
own tone and still lies inside its window, so band_fail is 1011 rather than
1111. The part fails through the 5.8 GHz window and the pair check at every
corner. The testbench keeps this case as its one listed miss.

7 Model
=======

7.1 Stage loading missed at the tank port
-----------------------------------------

The first model read its gain 1.4 to 1.6 dB high at 5.8 GHz and its tank
centres about 1 % high. The core deck holds gate and deg at AC ground, so
its tank port missed the load that comes back through Cgd and the cascode
wiring from the match, 44 fF at 2.3 GHz in the whole amplifier, as a copy of
the tank deck with gate and deg grounded showed. The model now forms the
stage's output admittance with and without the match and adds the
difference, and the gain error fell to +0.08 to +0.60 dB over the corners
and bands (model bench, extracted core, commit f7d75e5).

7.2 A bank slip that the extraction refused
-------------------------------------------

The planted model fault first changed one branch capacitor in the drawn bank
alone. `signoff extract` stops when LVS fails (XC0 of 616.42 um2 in the
schematic against 378.42 um2 in the layout), so the fault's rebuild failed
before any row ran. The patch now carries the same slip in the schematic
and in the layout's bank table, as a wrong size typed into the design would.

7.3 Inductor probes in a voltage loop
-------------------------------------

The passives deck first drove each ind_q10 from an ideal AC voltage source,
which is a voltage loop at DC and stopped the run with a singular matrix.
Each part now takes 1 A of AC from a current source, with 1 Gohm beside it
for DC, whose conductance is subtracted afterwards.

7.4 A gmin-stepping note taken as a failure
-------------------------------------------

At slow_cold and fast_cold ngspice reports a singular matrix at an inner
node of the rhigh xrbn in lna_bias, which gmin stepping then solves. The
model's log check first failed such runs. Warnings that gmin stepping
solves are now accepted, while lines with error, aborted, timestep too
small or iteration limit, a non-zero exit or a missing output still fail
the run.

7.5 Schematic core loaded behind the extraction
-----------------------------------------------

lna_top.sp includes its four cells itself, so a block deck that included it
after the extracted netlist picked up the schematic lna_core again. The
model's decks use a copy of lna_top without those includes.

8 Bracket on the Kit's Multi-Finger Netlist
===========================================

Which extraction is the silicon is not settled: the fringe lies along every
gate edge, which favours Magic's per-finger figure, while the kit's
multi-finger model is said to follow measurement. Sign-off judges the
netlist with the whole fringe (note 3.7). `make bracket` runs the tank,
sparam and noise benches at the four corners in every band state once on
that netlist and once on the same merged netlist with only the fringe that
the kit's ng scaling leaves (layout/merge_fingers.py --kit-fringe). The run
below was made on commit 09e13f5. Each cell gives the signed-off figure and
then the kit-ng one, and a miss of the latter says by how much.

.. list-table::
   :header-rows: 1

   * - Corner, band (GHz)
     - S21 (dB)
     - S11 (dB)
     - S11 5.8 GHz (dB)
     - NF (dB)
     - Tank (%)
   * - typical, 2.3
     - 14.03 / 14.61
     - -24.29 / -13.10
     -
     - 2.25 / 2.23
     - -0.21 / 1.13
   * - typical, 2.5
     - 13.98 / 14.82
     - -14.07 / -12.80
     -
     - 2.10 / 2.03
     - -0.30 / 1.20
   * - typical, 3.5
     - 14.02 / 14.53
     - -9.76 / -6.71
     -
     - 2.01 / 1.89
     - -0.17 / 3.17
   * - typical, 5.8
     - 16.04 / 15.22
     - -12.36 / -15.46
     - -12.36 / -15.46
     - 2.57 / 2.17
     - -0.45 / 10.15 (misses by 2.15)
   * - slow_cold, 2.3
     - 12.66 / 13.46
     - -20.37 / -11.96
     -
     - 1.88 / 1.84
     - -4.32 / -3.15
   * - slow_cold, 2.5
     - 12.60 / 13.62
     - -13.47 / -10.81
     -
     - 1.79 / 1.72
     - -4.37 / -3.04
   * - slow_cold, 3.5
     - 13.09 / 14.07
     - -10.12 / -6.76
     -
     - 1.75 / 1.65
     - -3.53 / -0.55
   * - slow_cold, 5.8
     - 16.71 / 15.92
     - -11.89 / -16.73
     - -11.89 / -16.73
     - 2.22 / 1.85
     - -1.16 / 9.28 (misses by 1.28)
   * - slow_hot, 2.3
     - 10.88 / 11.66
     - -18.87 / -11.61
     -
     - 2.71 / 2.64
     - -4.56 / -3.33
   * - slow_hot, 2.5
     - 10.82 / 11.83
     - -12.82 / -10.44
     -
     - 2.61 / 2.48
     - -4.58 / -3.22
   * - slow_hot, 3.5
     - 11.35 / 12.35
     - -10.20 / -6.73
     -
     - 2.56 / 2.39
     - -3.75 / -0.73
   * - slow_hot, 5.8
     - 15.14 / 14.91
     - -11.13 / -18.62
     - -11.13 / -18.62
     - 3.12 / 2.57
     - -1.59 / 8.73 (misses by 0.73)
   * - fast_cold, 2.3
     - 14.89 / 15.00
     - -21.95 / -12.36
     -
     - 1.96 / 1.96
     - 4.79 / 6.24
   * - fast_cold, 2.5
     - 15.02 / 15.48
     - -14.37 / -15.93
     -
     - 1.77 / 1.73
     - 4.60 / 6.24
   * - fast_cold, 3.5
     - 15.03 / 14.92
     - -8.47 / -6.51
     -
     - 1.61 / 1.52
     - 3.87 / 7.56
   * - fast_cold, 5.8
     - 16.66 / 15.37
     - -14.29 / -13.28
     - -14.29 / -13.28
     - 2.05 / 1.77
     - 0.63 / 11.54 (misses by 3.54)

Only the 5.8 GHz tank centre misses on the kit-ng netlist, at every corner
(+8.73 to +11.54 %, by 0.73 to 3.54 points), because that state has the
least added capacitance and so shifts the most when about 100 fF of fringe
leaves the tank. S11 stays inside -6 dB (-6.51 dB at worst, fast_cold,
3.5 GHz) and the 5.8 GHz state reads -13.3 dB or better. S21 changes by
-1.29 to +1.01 dB (11.66 to 15.92 dB in all) and NF falls by up to
0.55 dB. This run was recorded and did not gate CI. The kit-ng netlist is now signed
off in its own configuration (signoff/alolna4_kit.toml) on the rows that the
fringe moves, and make bracket was retired with it (section 9).


9 Both Fringe Bounds
====================

The two merged netlists bound what silicon may carry at the gate edges
(section 8), and both are now signed off: signoff/alolna4.toml on the
netlist with the whole fringe and signoff/alolna4_kit.toml on the kit-ng
netlist. Unless a note says otherwise, the figures of this section come from
``signoff sim signoff/alolna4.toml BENCH --corner
typical,slow_cold,slow_hot,fast_cold --at band_ghz=2.3,2.5,3.5,5.8
--samples 0 -j 3``, once as it stands and once with ``-D
core=build/pex/lna_core_kit.spice -D buffer=build/pex/out_buffer_kit.spice``,
on the extracted core and buffer with the bias and detectors schematic.

9.1 Bank centred between the bounds
-----------------------------------

On the bank of note 4.7 the 5.8 GHz tank lay at -1.59 to +0.63 % on the
fringe netlist and at +8.73 to +11.54 % on the kit-ng netlist, which misses
the specification's 8 %. The two netlists differ by about 100 fF on the
tank, which is 10 % of frequency in the 5.8 GHz state and about 2 % in the
2.3 GHz state. A narrower M2 would carry less of that difference but would
cost M1 the headroom of note 1.4, so the bank was moved instead. The fixed
capacitor sets the 5.8 GHz state, and each branch then sets its own band.
Scratch copies of both netlists with XCF at 7.5, 8 and 8.5 um square put
the 5.8 GHz state at -5.25 to +7.25 %, -6.25 to +6.07 % and -7.29 to
+4.87 % over the two bounds and four corners, so XCF went to 8 um. The new
match (note 9.2) moved the lower bands down by about 1 %, and the 2.3 and
2.5 GHz states were brought back to the middle by trimming XC1 and XC2.

The table below gives the parts that moved.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
   * - XCF
     - 5.5 by 5.5 um
     - 8 by 8 um
   * - XC0
     - 25.1 by 27.35 um
     - unchanged
   * - XC1
     - 31.2 by 32.7 um
     - 31.2 by 32.25 um
   * - XC2
     - 18.3 by 19.8 um
     - 18.3 by 20.15 um

The tank bench gave the centres below, as the least and greatest error over
the four corners, on the circuit of commit 81bfe72 (extracted core). The
margin left to the 8 % window is at least 1.92 points, in the 5.8 GHz
state, and each band's two ends lie within 0.06 points of the same
distance from its centre.

At typical the 5.8 GHz state now lies at -4.67 % on the fringe netlist and
+4.33 % on the kit-ng netlist, so the plan's budget of 2 % at typical can no
longer hold in that state on either bound. The other states stay within
1.95 % at typical on both.

.. list-table::
   :header-rows: 1

   * - Band (GHz)
     - Before, fringe (%)
     - Before, kit-ng (%)
     - After, fringe (%)
     - After, kit-ng (%)
   * - 2.3
     - -4.56 to +4.79
     - -3.33 to +6.24
     - -5.38 to +3.77
     - -3.98 to +5.38
   * - 2.5
     - -4.58 to +4.60
     - -3.22 to +6.24
     - -5.35 to +3.72
     - -3.89 to +5.41
   * - 3.5
     - -3.75 to +3.87
     - -0.73 to +7.56
     - -5.50 to +2.08
     - -2.63 to +5.55
   * - 5.8
     - -1.59 to +0.63
     - +8.73 to +11.54
     - -6.08 to -3.28
     - +2.61 to +6.08

9.2 Input match centred between the bounds
------------------------------------------

The kit-ng netlist carries about 48 fF less on M1's gate, which moves the
Lg-Cgs resonance up. On the match of note 4.7 (Cb 23.7 um square, Ld
5.5 nH, Lg 4 nH, Ls 1 nH) S11 at 3.5 GHz was -8.47 to -10.20 dB on the
fringe netlist but -6.51 to -6.76 dB on the kit-ng one. The project's row
input_match_margin holds S11 at -8 dB or better in every band on both
bounds, and the specification's -6 dB holds either way.

Stepping one part at a time with XCF at 8 um (sparam bench, both bounds,
four corners) showed three opposed limits. A larger Lg or a smaller Ls or
Ld helps the kit-ng netlist at 3.5 GHz. A larger Lg or a smaller Ls costs
the fringe netlist at 5.8 GHz (Lg 4.6 nH gave -9.80 dB there), and a
smaller Ld costs the kit-ng netlist at 2.3 GHz (Ld 4.5 nH gave -5.64 dB).
Cb moved every band together and was kept. Two grids followed, the first
over Ld 4.75 to 5.25 nH, Lg 4.3 to 5 nH, Ls 0.9 to 1 nH and Cb 22 or
23.7 um, the second around its best point. The table below gives the three
best candidates by their worst S11, which met the row at once. The last was
taken, since its three limits lie within 0.14 dB of one another.

.. list-table::
   :header-rows: 1

   * - Cb (um), Ld, Lg, Ls (nH)
     - Worst S11 (dB)
     - Where
     - Next limits (dB)
   * - 23.7, 5, 4.6, 0.9
     - -8.67
     - kit-ng, 3.5 GHz
     - -9.04 fringe at 5.8 GHz, -9.44 kit-ng at 2.3 GHz
   * - 24.5, 4.9, 4.5, 0.9
     - -8.71
     - kit-ng, 3.5 GHz
     - -9.03 fringe at 5.8 GHz, -9.40 kit-ng at 2.3 GHz
   * - 23.7, 4.9, 4.5, 0.85
     - -8.92
     - kit-ng, 3.5 GHz
     - -9.06 fringe at 5.8 GHz, -8.95 kit-ng at 2.3 GHz

With the final bank, the four cheap benches gave the figures below, worst
over the four corners, on the circuit of commit 81bfe72. S21 in the
5.8 GHz state on the kit-ng netlist rose by 2.7 dB, because its tank now
peaks near 5.8 GHz instead of 9 % above it, and reaches 18.59 dB at
slow_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fringe
     - Kit-ng
   * - S21 (dB)
     - 11.41 to 16.20
     - 12.07 to 18.59
   * - S11 at 2.3, 2.5, 3.5, 5.8 GHz (dB)
     - -14.18, -14.99, -10.40, -9.07
     - -8.94, -12.95, -8.92, -15.55
   * - NF (dB)
     - 3.46 (slow_hot, 5.8 GHz)
     - 2.82 (slow_hot, 2.3 GHz)
   * - Least K
     - 9.28 (fast_cold, 5.8 GHz)
     - 10.25 (fast_cold, 5.8 GHz)
   * - Greatest abs(delta)
     - 0.99 (slow_hot, 2.3 GHz)
     - 0.65 (fast_cold, 2.3 GHz)

9.3 A glitched point in the stability sweep
-------------------------------------------

The greatest abs(delta) of 0.99 on the fringe netlist (slow_hot, 2.3 GHz)
comes from one point of the 291-point sweep, at 0.7 GHz, where S22 reads
0.998 and S21 4e-6 while both neighbours read S22 near 0.45. The same
circuit read 0.54 there before XC1 and XC2 were trimmed. A copy of the
stability deck swept from 0.6 to 0.8 GHz in 0.5 MHz steps was smooth at
0.7 GHz but showed the same fault at 614.5, 650.5 and 798 MHz, each a
single point, and none with track=0, where the inductor loss does not
follow the analysis frequency. The fault therefore lies in ngspice's
S-parameter analysis with the frequency-dependent loss of ind_q10 and not
in the circuit. The row stability_delta still holds, but such a point can
land on another corner. It was not mended here.

9.4 Rows checked once on the final circuit
------------------------------------------

The rows below were run once, each at its worst point, on the circuit of
commit 81bfe72 (extracted core and buffer, bias and detectors schematic).
Headroom, power, the mismatch runs and the detector were run on the fringe
netlist only. The two netlists differ only in capacitance, and make
crossings runs the detector on both (section 9.5).

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
   * - headroom bench, slow_cold, 5.8 GHz
     - 124.16 mV
   * - power bench, typical, every band
     - 13.58 mW
   * - states bench, four corners, fringe
     - pair_margin 0.945 dB (slow_hot)
   * - states bench, four corners, kit-ng
     - pair_margin 1.082 dB (fast_cold)
   * - detector bench, slow_hot, 2.3 GHz
     - 0.331 mV at -40 dBm, 10.36 mV at -25 dBm
   * - detector bench, fast process, 85 C, 1.08 V, 2.3 GHz
     - 9.63 mV at -25 dBm
   * - tank bench, slow_hot and fast_cold, 1.08 V, 10 mismatch samples
     - -6.20 to +3.71 % (worst slow_hot, 5.8 GHz)
   * - yield bench, slow_hot and fast_cold, 1.08 V, 10 samples
     - tank_yield 1, model centres -5.97 to +3.99 %

The smaller Ld lowers the input reading at 2.3 GHz, from 0.40 to 0.331 mV
at slow_hot. Centring the bank leaves the fringe netlist about 2 points from
the tank window at slow_hot in the 5.8 GHz state, against the 3.1 points
of the yield record in the datasheet, which was made on the earlier bank. `signoff run signoff/alolna4_kit.toml -j 1` on commit 1485367
ended SIGNOFF PASS, with the model gain at -0.46 to +0.09 dB from the
transistor S21 over the four corners and bands, so the model needed no
change. `signoff run signoff/lna_core.toml --only drc,lvs,pex,spec` on the
same commit passed DRC and LVS with the larger XCF, and its tank row on
Magic's per-finger netlist read -5.18 to +4.00 %.

9.5 Crossings on both bounds
----------------------------

`make crossings` now runs its benches on both netlists, with logs under
build/crossings/fringe/ and build/crossings/kit/. Each crossing passes its
own temp and vdd to every bench, since the detector rows that carry
their own would otherwise add runs away from the crossing. The run below
was made on commit 7a51c84 (circuit of commit 81bfe72, extracted core and
buffer, bias and detectors schematic) at two jobs, in 47 minutes. Each cell
gives the fringe figure and then the kit-ng one. Headroom and power do not
depend on the bound. S11 is the worst of the four bands, and the input
reading is the least of the four, which was the 2.3 GHz state at every
crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Headroom (mV)
     - Power (mW)
     - Tank (%)
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - Input reading, -40 dBm (mV)
     - Input change, -25 dBm (mV)
   * - ss, -40 C, 1.32 V, wcs
     - 334.9
     - 15.07
     - -5.35 to -4.95 / -3.65 to +3.56
     - 14.99 to 16.09 / 15.80 to 19.20
     - -9.76 / -9.17
     - 2.33 / 1.90
     - 0.655 / 0.364
     - 20.20 / 11.34
   * - ff, 85 C, 1.08 V, bcs
     - 214.8
     - 12.22
     - -3.96 to +3.29 / +4.95 to +5.17
     - 12.95 to 14.01 / 12.98 to 16.21
     - -9.51 / -8.83
     - 3.26 / 3.11
     - 0.309 / 0.168
     - 9.63 / 5.24
   * - ff, 85 C, 1.08 V, wcs
     - 214.8
     - 12.22
     - -5.80 to -5.51 / -4.12 to +2.83
     - 12.16 to 13.79 / 12.94 to 17.27
     - -8.87 / -9.57
     - 3.35 / 2.72
     - 0.290 / 0.161
     - 9.07 / 5.07
   * - ss, 85 C, 1.08 V, bcs
     - 115.1
     - 11.13
     - -4.26 to +3.49 / +4.92 to +5.17
     - 12.18 to 13.84 / 12.12 to 16.20
     - -9.70 / -8.66
     - 3.36 / 3.20
     - 0.334 / 0.180
     - 10.43 / 5.60
   * - ss, -40 C, 1.08 V, bcs
     - 124.2
     - 10.98
     - -3.88 to +3.84 / +5.39 to +5.41
     - 13.77 to 15.43 / 13.71 to 17.38
     - -9.97 / -8.87
     - 2.39 / 2.29
     - 0.584 / 0.331
     - 18.35 / 10.33
   * - ff, -40 C, 1.32 V, wcs
     - 416.4
     - 16.28
     - -5.22 to -5.11 / -3.80 to +3.71
     - 15.12 to 16.06 / 16.00 to 18.98
     - -9.51 / -9.59
     - 2.30 / 1.87
     - 0.551 / 0.318
     - 17.06 / 9.94

On the fringe netlist every row held at every crossing. The detector gain
error lay within -0.07 to +0.07 dB and the ripple ratio below 0.004.

On the kit-ng netlist the tank, match, gain and noise rows held, but the
input detector missed at the three hot crossings in the 2.3 GHz state:
0.168, 0.161 and 0.180 mV at -40 dBm against the project's 0.2 mV, and
5.07 mV at -25 dBm (fast process, 85 C, 1.08 V, slow passives) against its
5.16 mV. The crossing of fast process, 85 C, 1.08 V and fast passives is
exactly the point of the row detector_input_reading_ff_hot, which holds on
the fringe netlist at 0.309 mV. The kit-ng netlist puts less capacitance on
M1's gate, which lowers the input impedance at 2.3 GHz and with it the
swing at the input tap, and the smaller Ld of note 9.2 lowers it further.
The detector gain error on kit-ng lay within -0.19 to +0.07 dB. S21 reached
19.20 dB in the 5.8 GHz state (slow process, -40 C, 1.32 V), 0.8 dB inside
the specification's 20 dB.

The kit-ng configuration holds no detector row, so these misses gate
nothing in CI. They stand in signoff/pending under the crossings
configuration. A larger Ld (5.25 nH with Lg 4.6 nH and Ls 0.9 nH gave a
worst S11 of -8.06 dB over both bounds and corners in the second grid of
note 9.2) would raise the input impedance at 2.3 GHz. It was not run
through the detector. The match of section 18 later took that way, and
the rows are met since (section 5).

10 Self-Test Windows from Limit Parts
=====================================

10.1 A gain knob that stopped short of 20 dB
--------------------------------------------

The first knob for the limit parts raised Lt's Q and then M1's current
through a wider replica feed. It stopped at 19.85 dB at typical, 3.5 GHz,
and near 15.5 dB at slow_hot, 2.3 GHz. With the tank a few percent off its
band centre, its impedance at the centre is held near omega Lt / (2 delta)
whatever the Q. The knob now centres Lt on the band at a Q of 10 first,
then raises the Q to 1000, and last widens the switches that are on, whose
on-resistance is the loss left once Lt is nearly lossless. It reaches at
least 20.64 dB in every band, corner and bound (benches/limit_parts.py,
commit 353d854). The replica feed was dropped, so lna_bias carries no knob.

10.2 Mismatch taken from the raw reading
----------------------------------------

The window script first moved each edge by the greatest shift of the raw
reading dout/din of a mismatch sample, 0.385 dB. That shift carries the
amplifier's own mismatch, which moves S21 and the pin ratio together and
is judged by the windows as a real change of gain. The detector's share is
its gain error, the figure of the row detector_gain_mismatch, whose
greatest shift is 0.168 dB. The record now keeps the gain error of each
sample, and the windows were derived again from the same runs.

10.3 Good parts outside the windows
-----------------------------------

With edges from the limit parts on both bounds, the good kit-ng parts fail
the 5.8 GHz window at typical, slow_cold and fast_cold (guard -0.857 dB)
and the 2.5 GHz window at fast_cold (guard -0.354 dB). Two effects add
up. The input pin term 20 log10 abs(1 + S11) differs between the bounds by
up to 2.9 dB at 2.3 GHz and 2.4 dB at 2.5 GHz, so at the same S21 a kit-ng
part reads that much higher. At 5.8 GHz the kit-ng good parts have 17.3 to
18.6 dB of S21, and the fringe 19.9 dB part at slow_hot is compressed by
the -25 dBm tone about 2.4 dB more than an 8 dB part, so it reads below
them. This is not mended and stands in signoff/pending. A fix needs less
kit-ng gain at 5.8 GHz, for example a loss that grows with frequency on the
tank (a resistor in series with XCF), and a match whose phase holds
abs(1 + S11) alike on both bounds at 2.3 and 2.5 GHz. Both move the drawn
core or the match and need the record of make selftest-runs again.
Sections 17 and 18 made both changes.

10.4 A parameter set before the stimulus file
---------------------------------------------

The shortened detector bench first set test_from before it included
benches/stimulus.inc, which then set it back, as in note 2.9. It now
follows the include.

11 Sequencer Size
=================

11.1 One-clock products
-----------------------

The judge with two 12 by 12 multipliers and wide constant products came to
73427 um2 and 5633 combinational cells, and its detailed routing took 12 of
the flow's 20.5 minutes on a quiet machine and ran past the 30-minute
time-out on a loaded one. One serial shift-and-add unit with an LSB-first
15-bit accumulator now forms every product over 12 to 24 clocks. A first
MSB-first version with a 36-bit accumulator came to about 25000 um2.

11.2 One-hot states and hold repair
-----------------------------------

Yosys recoded both state machines one-hot, which added 12 flops, so both
are held to binary codes. The SDC's 0.25 ns clock uncertainty also applies
to hold, which is longer than a flop's clock-to-output delay plus one gate,
so every short path takes a delay cell. Holding each change in place
through one shared subtractor removed 36 flops and most of that repair, and
the clock tree built from buf_2 and buf_4 halved its area. The flow gives
18817 um2 with the windows of note 10 (commit 45f198f).

12 CI Budget
============

The per-bench cost below is read from the run folders of the CI run of
.ci/run on commit 488d3ea (the time from each run's command file to its
last output, summed over the runs of a bench), on 8 cores with nothing else
running. The whole run took 13 min 57 s, of which signoff/alolna4.toml took
about 9 minutes (spec 506 s, faults 44 s).

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Seconds
   * - alolna4 detector
     - 60
     - 1624
   * - alolna4 window_reject
     - 16
     - 965
   * - alolna4 detector_sweep
     - 4
     - 329
   * - alolna4 stability
     - 16
     - 184
   * - alolna4 selftest_flow
     - 1
     - 176
   * - alolna4 function, iip3, tank, yield, model and the rest
     - 188
     - 380
   * - alolna4_kit window_reject
     - 16
     - 900
   * - alolna4_kit stability, model, tank, sparam, noise
     - 80
     - 222

The detector runs start in test mode from the operating point and read the
tone-off level before the tone, which cut each run to about 27 s against
about 105 s at 3ba63f8 (eight comparison pairs within 0.004 dB of raw_db
and 0.09 % of din_mv). The two window_reject benches add about 1,900
core-seconds, and the serial judge brought the flow from 20.5 minutes to
about 3. The whole of both configurations is about 4,800 core-seconds
against about 8,100 before.

With every block drawn and the detector rows judged on the kit-ng netlist as
well, the clean-clone CI run on commit ce50e83 took 20 min 11 s on 8 cores
with nothing else running: signoff/alolna4.toml spec 640 s and faults 48 s,
signoff/alolna4_kit.toml spec 354 s, and the four block configurations
under a minute each. Its detector runs took 2,135 core-seconds (60 runs) on
the fringe netlist and 1,256 (40 runs) on the kit-ng one, about 36 s a run
after the reduction of section 16.

13 Cascode Decap
================

13.1 Decap drawn beside M2
--------------------------

The 8 pF cascode decap xccas (72 um square) stands left of the core's supply
column, level with M2's gate strap. Its top plate reaches the decap pin on
Metal2, which passes under the supply column and ends 1.1 um from the vcas
pin, and its bottom plate runs on Metal5 over RL to the tie row under the
cascode. layout/lna_core.py sums the drawn runs from the strap's end to the
top plate (14.7 um) and from the bottom plate to the tie row's vias
(14.5 um), 29.1 um in all, and lna_top's LCAS takes 30 um at 1 nH per mm,
so the decap's series resonance lies near 10 GHz.

With that lead every stability and gain row holds at the four corners and in
every band on both bounds (extracted core, commit 8c6b3f3, ``signoff sim
CONFIG stability`` and ``sparam --corner typical,slow_cold,slow_hot,fast_cold
--at band_ghz=2.3,2.5,3.5,5.8 --samples 0``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Least K
     - Greatest delta
     - S21 (dB)
   * - fringe
     - 9.55 (fast_cold, 5.8 GHz)
     - 0.870 (slow_hot, 2.5 GHz)
     - 11.42 to 16.37
   * - kit-ng
     - 10.51 (fast_cold, 5.8 GHz)
     - 0.664 (slow_hot, 5.8 GHz)
     - 12.07 to 18.69

13.2 How much lead the cascode gate takes
-----------------------------------------

Above the decap's series resonance M2's gate looks inductive. Two things
follow as the lead grows, both first at fast_cold: S21 rises in the
5.8 GHz state, and K turns negative near 12 GHz in the lower three states,
where the lead is expected to resonate with M2's gate capacitance. ``make
decap-lead`` (tools/decap_lead.py) runs both benches at every corner and
band on the fringe netlist in a copy of the project with the given lead.

.. list-table::
   :header-rows: 1

   * - Lead (um)
     - Least K
     - S21 at fast_cold, 5.8 GHz (dB)
     - Rows
   * - 0
     - 9.28
     - 16.20
     - held
   * - 30 (drawn)
     - 9.55
     - 16.37
     - held
   * - 400
     - 22.1
     - 18.92
     - held
   * - 500
     - 11.3
     - 19.77
     - held
   * - 600
     - -32.5
     - 20.68
     - missed
   * - 1000
     - -114
     - 23.19
     - missed

The 500 and 1000 um rows are whole ``make decap-lead LEAD=...`` runs over
the four corners and bands (commit 2217636), and the 30 um row is the drawn
lead's run of 13.1. The 0, 400 and 600 um rows come from scratch copies made
the same way and run at slow_cold and fast_cold in the 2.3 and 5.8 GHz
states only. At 700 and 800 um K fell to -68 and -93. At 500 um the least K
is 11.25 (slow_cold, 5.8 GHz) and S21 is 11.52 to 19.77 dB, so the gain row
is the nearer limit. The 1 mm record misses stability in all sixteen runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - K at 2.3 / 2.5 / 3.5 / 5.8 GHz
     - S21 at 5.8 GHz (dB)
   * - typical
     - -98.3 / -71.3 / -14.7 / -0.44
     - 20.37
   * - slow_cold
     - -114 / -85.0 / -22.1 / -0.65
     - 18.94
   * - slow_hot
     - -111 / -83.5 / -21.9 / 0.08
     - 17.40
   * - fast_cold
     - -68.6 / -47.1 / -4.48 / -0.83
     - 23.19

Delta stayed at 0.67 or below in every 1 mm run. A resistor in series with
the decap does not rescue a long lead. In scratch copies at 1 mm, 20 ohm
cleared the 12 GHz mode (K 235 at slow_cold, 2.3 GHz) but left K at -0.45
to -0.49 in the 5.8 GHz state, and at the drawn 30 um it took 2.2 to 2.4 dB
of S21 in that state (14.22 against 16.37 dB at fast_cold, 12.88 against
15.24 dB at slow_cold). The lead is therefore held short by the drawing,
and the cascode gate takes about 500 um, 17 times the drawn lead.

14 Detector Pair Drawn
======================

14.1 Resistor arrays at a 1 um pitch
------------------------------------

The two 145 kohm loads are eight rppd segments each, interleaved ABBA with a
dummy segment at each end, and the ripple filters six segments each. With
the pSD, EXTBlock and SalBlock layers drawn segment by segment, their 0.1 um
gaps broke the 0.31, 0.31 and 0.42 um space rules. The three layers are now
drawn whole over each array.

14.2 Contact heads in series
----------------------------

Each rppd segment adds two contact heads, about 140 ohm. Eight segments of
283/8 um gave 144.83 kohm against the schematic's 143.85 kohm (+0.68 %), and
the filter was +0.71 % off. The segments were shortened to 35.135 um (load)
and 32.27 um (filter), so that the totals match the schematic within
0.01 %.

14.3 Small metal pads and a floating tie
----------------------------------------

Single via stacks left Metal1 to Metal4 pads under the least area (M1.d to
M4.d), and the 1.56 um top plate of the 2 um xcf was narrower than the least
TopMetal1 width (1.64 um). Every stack got a 0.5 um pad on every level and
the xcf tab is 1.7 um over the whole plate. The first LVS run found the pin
followers' drains reaching vss only through the substrate, since the lower
tie row had no metal join. A Metal3 strap from that row to the rail on each
side closed it.

14.4 Drain junctions of the common-centroid row
-----------------------------------------------

The ABBA row of twelve fingers puts the input detector's drains on both end
strips, so its drain junction is 2.88p/18.88u against the 2.28p/14.28u that
the schematic had copied from a drain-inside device. The schematic now
carries the drawn values, which moved the pair's reading ratio by 0.002 dB.

14.5 Readings lower on the drawn pair
-------------------------------------

Both detectors read about 0.9 dB below their schematic on the drawn pair
(44.8 against 49.6 mV at typical in the det_pair bench, equal tones at
-25 dBm on both pins, extracted pair, ``signoff run signoff/det_pair.toml``
on commit bc390eb). Extraction puts 7.6 fF on the input gate node and
8.3 fF on the output one, mostly the Metal4 gate lines from the taps at the
block's edges to the pair at its centre and the taps' bottom plates. The
ratio of the two readings moves far less, by -0.045, -0.027 and -0.014 dB
at 2.3, 3.5 and 5.8 GHz, and the conversion ratio was taken again on the
drawn pair (-11.9176 dB, benches/reading.inc). Turning the taps so
that their top plates face the detector gates would take part of the
parasitic off the gate nodes; it was not tried.

14.6 Mismatch and the self-test windows on the drawn pair
--------------------------------------------------------

The ten fixed-seed mismatch samples of the row detector_gain_mismatch, run
on every block's extraction (typical, 2.3 and 5.8 GHz at -40 dBm, ``make
selftest-runs`` on commit 17fb3ed), give a gain error of -0.125 to
+0.076 dB (sigma 0.066 dB) at 2.3 GHz and -0.115 to +0.073 dB (sigma
0.062 dB) at 5.8 GHz, against -1.5 to +1.5 dB. On the detectors'
schematic the greatest shift was 0.168 dB. For the drawn gate area of each
square-law device (12 by 0.2 um, 2.4 um2) the kit's sg13g2_lv_nmos_delvto_mm
of 3.9 mV um gives a threshold sigma of 2.52 mV a device and 3.56 mV for the
pair. A shift of that size in one detector's gate bias, run in the det_pair
bench on the schematic, moved the reading ratio by -0.124 and +0.108 dB, so
Pelgrom's law puts the pair's sigma near 0.12 dB. The weak-inversion
estimate (gm/Id of 26.4 per V at typical) gives 0.41 dB, but the 145 kohm
load against the device's output conductance cancels most of the first-order
term. Twenty fixed-seed samples of the det_pair bench alone at -25 dBm gave
0.141 dB (``signoff sim signoff/det_pair.toml det_pair --samples 20``,
Magic's per-finger extraction, commit b95169a). The two sets were run at
different tone levels, and why the whole amplifier's samples read about
half as wide was not traced.

With the mismatch shift of 0.110 dB the self-test windows were derived again
from the same record. Every raised and lowered part still fails its band at
every corner on both netlists and every stuck switch fails the part (four
stuck-on S2 cases leave the 3.5 GHz band unflagged, as before). The good
parts fail at fringe slow_hot in the 2.3 GHz band (guard -0.054 dB), at
kit-ng typical, slow_cold and fast_cold in the 5.8 GHz band (-0.921 dB) and
at kit-ng fast_cold in the 2.5 GHz band (-0.335 dB). The 2.3 GHz case is new
to the testbench's list. Its guard was -0.051 dB in the record of commit
16f97ef as well, where the testbench passed it; why was not traced.

14.7 Input reading on the kit-ng netlist
----------------------------------------

On the kit-ng netlist the input detector reads 0.165 mV at -40 dBm in the
2.3 GHz state at slow_hot and 0.157 mV at fast process, 85 C and 1.08 V,
against the project's 0.2 mV, and 4.91 mV at the -25 dBm tone at that
crossing against 5.16 mV (CI run on commit ce50e83). The kit-ng input pin
carries 20 log10 abs(1 + S11) of about -2.8 dB in that state, where the
fringe netlist carries 0 dB, so the gate of the input detector sees less
swing for the same source. Two attempts with a larger input tap were run in
a scratch copy of commit 53387a1 (layout/det_pair.py and det_pair.sp
changed together, DRC and LVS clean, the detector bench on
signoff/alolna4_kit.toml at fast_cold, 85 C and 1.08 V, 2.3 GHz):

.. list-table::
   :header-rows: 1

   * - Input tap
     - Reading at -40 dBm (mV)
     - Change at -25 dBm (mV)
     - Worst S11 (dB)
   * - 8 um (drawn)
     - 0.157
     - 4.91
     - -8.90
   * - 11 um
     - 0.182
     - 5.71
     - not run
   * - 14 um
     - 0.195
     - 6.12
     - -8.89 (kit-ng fast_cold, 2.3 GHz)

The tap's gain falls off as it grows past the gate node's own capacitance,
and 14 um still leaves the -40 dBm reading short. Turning the tap so that
its top plate faces the detector gate, which takes the bottom plate's
parasitic off the gate node, is the next step to try together with a 14 to
16 um tap. Any change of the taps needs the conversion ratio and the
self-test windows taken again, which was not done here, and the drawn 8 um
tap stays.

14.8 Detector gain against its load and bias
--------------------------------------------

A third attempt at the kit-ng input reading looked for about 35 % more
conversion gain in both detectors alike, from a larger load or a lower
bias. It does not exist on the present device. A weak-inversion detector
turns a gate swing v into a drain current step I (gm/Id)^2 v^2 / 4, which
flows into the load in parallel with the device's own output resistance,
1 / (lambda I) with lambda = gds/Id. The reading is therefore::

    (gm/Id)^2 v^2 / 4 * 1 / (lambda + 1 / (I RL))

and I RL is the drop across the load, VDD less the drain. The operating
point of the schematic pair on the bias schematic gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Id (uA)
     - lambda (1/V)
     - gm/Id (1/V)
     - Drain (V)
   * - typical
     - 5.15
     - 1.42
     - 26.4
     - 0.459
   * - slow_cold
     - 3.91
     - 1.49
     - 34.6
     - 0.468
   * - slow_hot
     - 4.25
     - 1.56
     - 23.9
     - 0.401
   * - fast, 85 C, 1.08 V
     - 5.41
     - 1.51
     - 22.3
     - 0.371

At slow_hot the last factor is 1 / (1.56 + 1 / 0.68 V) = 0.33 V. No load
can lift it above 1 / lambda = 0.64 V, and 35 % more (0.45 V) would take a
drop of 1.45 V across the load. With the drain let down to 0.2 V, about
70 mV above the device's saturation voltage, it gains 12 % at most. The drop is
not free either: at a fixed VBD a larger load lowers the drain, and
drain-induced barrier lowering takes current off the device, which is why
note 4.3 saw 125 to 145 kohm move the reading by under 1 %. Longer square-law
devices do not help: at VBD the halo implant gives more current with length,
and lambda falls only to 1.13 per V at 0.3 um and 0.95 per V at 0.4 um, while
gm/Id falls and the gate capacitance on the tap grows. gm/Id at the hot
corners is already about 2 per V below its weak-inversion limit (26.0 per V
at slow_hot and 24.4 per V at fast 85 C), and a quarter of the current
gives 25.6 and 24.2 per V, so a deeper bias adds 15 to 18 %.

Scratch transients of the schematic pair on the bias schematic (equal
-25 dBm tones on both pins from 50 ohm at 2.3 GHz, input reading 70 to
90 ns after the tone) bear this out:

.. list-table::
   :header-rows: 1

   * - Change
     - slow_hot (mV)
     - fast, 85 C, 1.08 V (mV)
     - slow_cold (mV)
   * - drawn, 283 um loads (145 kohm)
     - 39.8
     - 33.6
     - 72.7
   * - 350 um loads
     - 39.5
     - 33.3
     - 73.5
   * - 425 um loads
     - 38.7
     - 32.5
     - 73.2
   * - 600 um loads
     - 35.6
     - 26.7
     - 72.1
   * - replica xmdr twice as wide, 560 um loads
     - 44.2
     - 37.9
     - 84.8
   * - cascode on each detector, gate at VBD + 0.3 V
     - 61.6
     - 53.9
     - 67.2
   * - cascode, gate at VBD + 0.35 V
     - not run
     - not run
     - 92.0

Half the current density with twice the load gains 11 to 17 % and halves
the pin drivers' current with it, so the reading 50 to 70 ns after the
tone already falls 4 % short of the window's at slow_cold; a quarter of the density gains no
more and settles too slowly for the windows. On the kit-ng netlist, 425 um
loads (53 um segments, built and extracted, DRC and LVS not run) read
0.161 mV at slow_hot and 0.154 mV at the fast, hot, low-supply crossing at
-40 dBm, and 4.83 mV at that crossing at -25 dBm, each below the drawn
pair's 0.164, 0.157 and 4.93 mV (detector bench on
signoff/alolna4_kit.toml, 2.3 GHz, commit 24c20f6).

A cascode over each square-law device lifts the device's output resistance
far above the load, and the reading then follows I RL: 50 to 60 % more at
typical and the hot corners with its gate at VBD + 0.3 V (an ideal source
in the scratch deck). A fixed gate does
not serve: at 0.55 V the slow_cold detector is pushed out of saturation and
reads 3.8 mV. The gate has to track VBD by about one gate-source voltage
of the cascode, for instance from a cascode stacked on the replica xmdr in
lna_bias, which takes a new det_pair pin and a second interleaved row in
the pair's layout. The load, bias and devices of the drawn pair stay.

14.9 Turned input tap
---------------------

The input tap xti is now turned, its bottom plate on rfin and its top plate
on the detector gate, so that the plate's parasitic loads the pin and not
the gate node. Turned taps of 14, 10 and 9 um were drawn in turn (commits
93dec1a, 5d6bd11 and a391397). The pair's reading ratio sets the upper
bound: at 10 um it read 0.530 dB at slow_cold, outside its +-0.5 dB, so
the tap came down to 9 um. The 14 um turned tap's own figures were not
kept. At 9 um the first drawing broke TM1.b, since the TopMetal1 line to the
pin pad ran 1.33 um from the gate's TopMetal1; the line now runs at
y = 5 um, 1.64 um clear. On the 9 um tap, with the conversion ratio taken
again (-12.255623 dB, make calibrate on commit a391397):

.. list-table::
   :header-rows: 1

   * - Figure
     - 8 um, not turned
     - 9 um, turned
     - Limit
   * - det_pair_ratio, worst (slow_cold)
     - within limit
     - 0.492 dB
     - -0.5 to 0.5 dB
   * - Kit-ng input reading, -40 dBm, slow_hot, 2.3 GHz
     - 0.165 mV
     - 0.174 mV
     - at least 0.2 mV
   * - Same, fast process, 85 C, 1.08 V
     - 0.157 mV
     - 0.170 mV
     - at least 0.2 mV
   * - Kit-ng input change, -25 dBm, slow_hot, 2.3 GHz
     - 5.159 mV
     - 5.48 mV
     - at least 5.16 mV
   * - Same, fast process, 85 C, 1.08 V
     - 4.91 mV
     - 5.31 mV
     - at least 5.16 mV

(9 um: ``signoff run signoff/det_pair.toml``, SIGNOFF PASS, and the
detector bench on signoff/alolna4_kit.toml at those corners, one run each,
commit a391397 with the new conversion ratio; 8 um figures from the CI run
named in 14.7, except 5.159 mV, the detector bench on the design of commit
24c20f6.) The -25 dBm rows are met on both bounds. The -40 dBm kit-ng
reading stays about 15 % short after six attempts (taps of 11 and 14 um,
turned taps of 14, 10 and 9 um, a larger load or lower bias): the pair's
ratio limit caps the input tap, and the cascode of 14.8 is the step left.

15 Bias Drawn
=============

The first lna_bias drawing broke the least area of Metal2 and Metal3 (M2.d,
M3.d), where 1 by 1 via stacks took vss up from the tie row and vdd down to
the ntap row. They are 2 by 2 stacks now. LVS matched on its first run.

The cascode current over IBIAS is 159.55 at typical, 140.02 at slow_cold,
143.44 at slow_hot and 176.92 at fast_cold on the extracted bias (``signoff
run signoff/lna_bias.toml`` on commit caa0380). It moves about 12 % between
1.08 and 1.32 V at one process, which is the mirrors' output resistance.
From the kit's mismatch parameters (sg13g2_lv_nmos_delvto_mm 3.9 mV um,
sg13g2_lv_pmos_delvto_mm 2.2 mV um, with the mobility and width terms) and
gm/Id from an operating point of the schematic at typical, Pelgrom's law
gives a sigma of the whole mirror chain of 8.4 %, most of it from the small
xn0 and xn1 pair (0.43 um2 each, 6.6 %) and the replica against M1 (5.3 %).
Thirty fixed-seed mismatch samples of the bench gave 6.9 % (136.6 to 188.2,
``signoff sim signoff/lna_bias.toml bias_current --samples 30``). Four
times the area of xn0 and xn1 would bring that pair to about 3.3 %; it was
not changed.

16 Small Couplings and the CI Budget
====================================

With the detector pair and bias extracted, every bench of the amplifier ran
about three times slower. The stability bench at typical in the 2.3 GHz
state took 35 s against 16 s on the blocks' schematics (one core), and the
CI run of commit 797e449 spent 1134 s in the spec rows of signoff/alolna4.toml
alone, against about 500 s before. Magic gives the drawn pair and bias some
hundreds of couplings under 0.1 fF (201 of 347 capacitors in det_pair, 4.6 fF
in all). layout/merge_fingers.py now moves every coupling under 0.1 fF to
ground at both ends and keeps one ground capacitor for each net, which adds
to each net's load rather than taking from it. The same stability run then
took 18 s. The detector bench at typical in the 3.5 GHz state moved by
0.002 dB of raw reading (1.525493 against 1.523238 dB), and the conversion
ratio was taken again. make fringe-compare, which compares the merged
netlists with Magic's own, holds the tank centre, S11 and S21 in every band.
The self-test windows come from the record of commit 17fb3ed, before the
reduction, and were not derived again.


17 Follower, Output Resistor and 5.8 GHz Loss
=============================================

17.1 What the windows leave room for
------------------------------------

The self-test windows failed good parts in seven cases (design notes 14.6).
Before any change, the record of ``make selftest-runs`` on commit 17fb3ed
was read band by band to find how far the good parts' gain could move with
the 20 dB part's compression at the tone held to 0.5 dB, the budget of the
architecture. With the edges set as tools/selftest_windows.py sets them and
every good part moved by one shift, the shifts that keep every good part
inside on both bounds are +0.06 to +1.31 dB at 2.3 GHz, -0.35 to +0.72 dB
at 2.5 GHz, -3.70 to +2.37 dB at 3.5 GHz and -3.70 to +0.53 dB at 5.8 GHz.
The two lower bands have only about 1.2 dB of room, because the input pin
term 20 log10 abs(1 + S11) differs by up to 3.0 dB between the bounds there
and the kit-ng parts are also the ones with the most gain.

17.2 Follower at 5 mA
---------------------

At -25 dBm a 20 dB part puts -5 dBm into 50 ohm, 178 mV and 3.6 mA peak.
The 3 mA follower runs out of pull-down current before that, so it was
widened at its own current density to 80 fingers for the follower and the
sink (160 um each). The sink is 98 times the bias replica xn0, about 5 mA,
so the bias block is unchanged. At the same density VGS and the sink's
headroom stay where they were. gm + gmb rises from about 20 to 33 mS, which
takes the follower's gain into 50 ohm from -6.0 to about -4.1 dB. Supply
power at typical rose from 13.58 to 16.06 mW, against the budget of
16.5 mW. A scratch copy with 84 fingers read 16.37 mW.

Measured on the extracted core with the follower scaled (scratch copies of
commit b7f2dec, sparam bench at the four corners), the follower added 0.9 to
1.5 dB in the three lower bands on both bounds, and at 5.8 GHz between
-1.2 dB (fringe) and +2.4 dB (kit-ng), because its gate moved the 5.8 GHz
tank down by 3.3 % (fringe slow_hot -9.36 % against -6.10 %). IIP3 at
typical, 3.5 GHz, went from -9.78 to -6.93 dBm, an output IP3 of +9.1 dBm
against +5.0 dBm.

17.3 Output resistor
--------------------

The lower bands' room of 17.1 is smaller than what the follower adds, so
the 2.5 GHz band's kit-ng parts would have read over the upper edge. An
rppd of 8.3 ohm (24 by 0.5 um) in series with the output capacitor takes
about 0.9 dB back in every band. 1/(gm + gmb) plus the resistor stays near
50 ohm, so S22 improves (-16.0 against -7.1 dB at typical, 3.5 GHz, scratch
copy with 19 ohm). The resistor also lowered the raised part's compression
at kit-ng slow_cold, 5.8 GHz, from 1.04 to 0.67 dB, against the same copy
without it.

17.4 Loss in series with the fixed capacitor
--------------------------------------------

At 5.8 GHz the kit-ng parts would have reached 20.2 to 20.8 dB. An rppd of
240 ohm (2 by 1.6 um, XRCF) in series with the 96 fF XCF has a parallel
equivalent of R (1 + Q^2) with Q = 1/(omega C R): 1.19 at 5.8 GHz, so
580 ohm across a tank of about 250 ohm, and 3.0 at 2.3 GHz, so 2.4 kohm
across about 160 ohm. Its parallel capacitance C Q^2/(1 + Q^2) is 56 fF at
5.8 GHz against 86 fF at 2.3 GHz. The 40 fF that XCF loses at 5.8 GHz is
close to what the wider follower put on the tank, so XCF keeps its size.
With both changes the 5.8 GHz state lost 0.8 to 2.4 dB against the product
before them, and the lower bands kept 0.4 to 1.2 dB of the follower's gain.

The limit parts' trim (benches/limit_parts.py) could no longer reach 20 dB
in the 5.8 GHz state, where no switch is on: its last stage stopped at 15.9
to 18.4 dB. That stage now also lengthens RL and XRCF, up to ten times,
together with the switches.

17.5 Compression of a 20 dB part at the tone
--------------------------------------------

The window_reject bench prints the raised part's compression at the tone
(its S21 less the input pin term, less the pin voltage ratio at -25 dBm).
The architecture's budget is 0.5 dB at every corner. On the drawn follower
and resistors it is 0.27 to 0.57 dB in the three lower bands and 0.47 to
0.67 dB at 5.8 GHz, worst at kit-ng slow_cold (0.67 dB) and slow_hot
(0.65 dB) and fringe slow_hot (0.61 dB) (``signoff sim ... window_reject``
at the four corners, commit 24c20f6). In a transient of the kit-ng
slow_cold part at -25 and -40 dBm, 0.46 dB of its 0.52 dB of pin-to-pin
compression lies between the tank and the follower's source, so the
follower sets it. Four attempts on scratch copies, each at kit-ng
slow_cold, 5.8 GHz:

.. list-table::
   :header-rows: 1

   * - Change
     - Compression (dB)
     - Cost
   * - Follower and sink 80 fingers, 8.3 ohm resistor (drawn)
     - 0.67
     - 16.06 mW
   * - Follower 96 fingers, lower VGS
     - 0.66
     - tank 0.9 % lower at 5.8 GHz
   * - Sink and the bias pair xn0, xn1 1.5 times wider
     - 0.76
     - more source capacitance
   * - Follower and sink 96 fingers, 6 mA
     - 0.60
     - about 17.3 mW, over the budget
   * - No output resistor
     - 1.04
     - lower bands over their windows

The budget of 0.5 dB is therefore not met at 5.8 GHz within 5.4 mA and
16.5 mW. It is a budget of the windows, not a row, and the windows are set
from the compressed parts themselves, so what it costs is room inside the
5.8 GHz window, which that band has.

18 Pin Term and the Two Lowest Bands
====================================

18.1 What was left after the follower
-------------------------------------

With the follower, the output resistor and XRCF drawn, ``make
selftest-runs`` on commit 9c2a135 still failed good parts in two bands.
The window's guard was -0.056 dB at 2.3 GHz (fringe slow_hot, below the
lower edge) and -0.524 dB at 2.5 GHz (kit-ng fast_cold, above the upper
edge). Less the mismatch shift of 0.271 dB the least margins were -0.33 and
-0.80 dB, and at 2.5 GHz both edges were short. The 5.8 GHz band, which
had failed at three corners, now held 2.28 dB of guard.

The S-parameters of that netlist at the band centres gave the cause. At
2.3 GHz the fringe netlist's input resistance was 46 to 49 ohm and the
kit-ng netlist's 27 to 28 ohm, so the pin term 20 log10 abs(1 + S11) was
-0.2 to +0.2 dB against -2.1 to -2.8 dB, while S11 was -8.9 dB or better
on both. On scratch copies of the fringe netlist, taking out M1's restored
gate-drain fringe (CFD1, 47.6 fF) cut the worst difference of the pin term
between the bounds at 2.3 GHz from 3.03 to 1.48 dB, and taking out its
gate-source fringe (CFS1) alone cut it to 2.36 dB. The gate-drain fringe
sees the whole gate voltage, while Ls bootstraps the gate-source one. M2
1.5 times wider left the difference at 3.20 dB, so the Miller gain of the
cascode node is not what carries it.

18.2 Attempts
-------------

Each attempt below was a scratch copy of the extracted blocks of commit
9c2a135 at the four corners on both bounds (sparam bench), with the window
margins estimated from the record of ``make selftest-runs``: each good
part's raw reading moved by its change of S21 less pin term, and each limit
part's by the change of its pin term.

.. list-table::
   :header-rows: 1

   * - Change
     - Least margin at 2.3 GHz (dB)
     - Least margin at 2.5 GHz (dB)
     - Cost
   * - None (commit 9c2a135, measured)
     - -0.33
     - -0.80
     -
   * - Match alone: 369 points of Cb 20 to 30 um, Ld 4.0 to 6.5 nH, Lg 3.3
       to 5.6 nH, Ls 0.75 to 1.0 nH
     - below 0 at every point with S11 at most -8 dB
     -
     - the points that clear both bands have S11 of -6.0 to -7.2 dB, past
       the row input_match_margin
   * - XC1 9 % and XC2 4 % smaller (tanks of the two bands about 2.3 %
       higher)
     - +0.30 and -0.17
     - +0.60 and -0.30
     - kit-ng fast_cold tank near +7 %
   * - Same, with XS1 at 112 um
     - lower
     - lower
     - the loss is in the switch's on-resistance, which is highest at
       slow_hot, so it takes 0.64 dB off the weakest part against 0.29 dB
       off the strongest
   * - Detector mismatch taken at -25 dBm instead of -40 dBm (10 samples)
     - same
     - same
     - gain error sigma 0.147 dB at 2.3 GHz and 0.142 dB at 5.8 GHz, the
       same shift
   * - Match Cb 22 um, Ld 5.3 nH, Lg 5 nH; XC1 28.5 um, XC2 17 um wide;
       rsil 12 by 1.6 um in series with XC1 (drawn, commit b0f9170)
     - +0.14 (lower), +0.28 (upper)
     - +0.29 (lower), +0.15 (upper)
     - S11 worst -8.59 dB, kit-ng fast_cold tank +7.28 %, weakest S21
       11.21 dB

The S21 spread of the good parts is itself part tank detuning. The loaded
tank has a Q near 8 at 2.3 GHz, and its centre lies 6 % low at the slow
corners and 3 to 5 % high at fast_cold. Moving the two lowest bands up by
about 2 % lifts the slow corners, which sit furthest off, and lowers the
fast ones. The limit is the tank row at kit-ng fast_cold, which now reads
+7.28 % against 8 %.

The new match raises the kit-ng input resistance at 2.3 GHz to about 40
ohm, so its pin term there rose from -2.80 to -1.71 dB at slow_hot. The
fringe netlist's rose too, from -0.05 to +0.99 dB, so the worst difference
between the bounds stayed at 3.0 dB at 2.3 GHz and fell from 2.46 to
2.30 dB at 2.5 GHz. Most of the gain in margin is in the tank. The higher
kit-ng pin term also lifts its input reading at -40 dBm (section 14.7).

XRS1 is an rsil of about 1.7 ohm (12 by 1.6 um) in series with XC1, so it
acts in the 2.3 and 2.5 GHz states alone. Its parallel equivalent R (1 +
Q^2) is about 1.2 kohm across a tank of 80 to 90 ohm at 2.5 GHz. On the
drawn core it takes 0.27 to 0.42 dB off the strongest parts of those two
states and 0.56 to 0.68 dB off the weakest (fringe slow_hot), against the
same core with XRS1 shorted (scratch sparam runs at the four corners on
both bounds). The loss is larger at slow_hot because rsil's temperature
coefficient (3100 ppm/K) raises it there, so it is not the uniform loss
that was sought. It was kept because the estimate of the margins, which
includes it, still came out positive on both edges, and the record of
section 18.3 bore that out. rppd would need a width of about 80 um for the
same resistance.

18.3 Record on the drawn change
-------------------------------

``make selftest-runs RUNS_JOBS=8`` on commit b0f9170 (41 minutes on eight
cores) put every good part inside its window on both bounds. The least
guards are 0.463, 0.688, 2.843 and 1.819 dB in the 2.3, 2.5, 3.5 and
5.8 GHz bands, and the mismatch shift of that record is 0.190 dB, so the
least margin of a good part after its own shift is 0.27 dB (2.3 GHz). The
estimate of section 18.2 had given 0.14 dB with the old shift of
0.271 dB, or 0.22 dB with the new one. Every raised and lowered part
still fails its band, by 0.332 dB at least, and ``make selftest`` ends
with 0 failures and the same four listed misses as before (S2 stuck on at
fringe typical and fast_cold and kit-ng typical and fast_cold, where the
part fails but the 3.5 GHz band is read in a wrong state and passes).

The change costs pair margin. The 2.3 GHz tank at kit-ng fast_cold now
lies 7.3 % high, close to the 2.5 GHz tone, so the least good pair
separation fell from 2.07 to 1.40 dB, and the guard that lies halfway
(PAIR_GUARD 1284, 0.983 dB) leaves 0.236 dB on either side after one code
of error on each change, against 0.309 dB before. The datasheet's tester
procedure was tightened to match (source repeatability 0.05 dB, voltmeter
10 uV).

The kit-ng input reading at -40 dBm in the 2.3 GHz state, which stood in
signoff/pending since section 14.7, rose with the pin term from 0.174 to
0.224 mV at slow_hot (record of make selftest-runs on commit b0f9170), and
to 0.208 mV at the worst crossing (section 5), so neither the detector's
conversion gain nor its tap had to change again.

19 DET Pin Noise and the Self-Test
==================================

19.1 One conversion a level
---------------------------

The windows and the pair guard were set from noiseless transients, and the
sequencer took one ADC conversion of each level. Each DET pin carries the
detector chain's own noise, which ngspice's transient leaves out. The bench
benches/det_noise.sp (``.noise`` at each pin in test mode, 2.3 GHz state,
1 pF on each pin) gives 0.81 to 1.08 mV rms from 100 kHz to 20 GHz over the
corners on both bounds, 3.06 to 3.72 codes, and 0.19 to 0.21 mV of 1/f
noise from 1 kHz to 100 kHz. tools/change_noise.py turns each spectrum into
the noise of a change as the sequencer reads it: 4.4 to 5.3 codes rms with
one conversion a level (``make change-noise`` on the circuit of commit
6f31043). All of these are estimates from ``.noise``.

tb/selftest_noise_tb.sv runs the sequencer in Icarus on the codes of
tb/selftest_cases.svh, with each conversion carrying the pin's noise as a
sum of first-order processes fitted to its spectrum (benches/det_noise_post.py).
Run directly in Icarus on the sequencer of commit 3023a7d, with the
components of each corner's run of ``make change-noise`` and a fixed seed
for each, 200 good sequences and 100 of each stuck switch gave the counts
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fringe, good parts failed
     - Fringe, stuck passed
     - Kit-ng, good parts failed
     - Kit-ng, stuck passed
   * - typical
     - 0
     - 9
     - 40
     - 28
   * - slow_cold
     - 0
     - 2
     - 3
     - 13
   * - slow_hot
     - 96
     - 19
     - 13
     - 27
   * - fast_cold
     - 6
     - 7
     - 38
     - 10

Most failed good parts fail the 2.3 and 2.5 GHz bands, whose guards are the
smallest (0.46 and 0.69 dB), and most passing stuck parts have S2 stuck off,
whose pair separation lies 0.98 dB under the guard.

19.2 Where the noise comes from
-------------------------------

Scratch runs of the detector deck with one source made noiseless at a time
(slow_hot and typical, fringe netlist) split the pin noise as follows. Of
the white part from 100 kHz to 20 MHz, 66 to 70 % is the thermal noise of
the 24 kohm gate bias rhigh, which the detector amplifies like a signal,
and 14 to 16 % the detector's own channel noise. Of the 1/f part from
1 kHz to 100 kHz, 50 to 56 % comes from the vbd network in lna_bias, common
to both detectors, and 30 to 32 % from the detector NMOS itself. No change
to det_pair alone cut the noise of a change averaged over 10 us by four.
A 6 kohm gate resistor with an RC filter on vbd gained 1.45 times, and a
filter capacitor of 10 pF at the follower gate cut the white part by four
at a settling time constant of about 2 us, which the detector benches
could not afford to run.

19.3 Averaging in the sequencer
-------------------------------

The sequencer now reads each level as 32 conversions of each pin in turn,
and each change is the difference of the two sums over 32, rounded to the
nearest code. The sums keep their fraction bits in the judge's accumulator,
which is idle while a reading is taken, so no flop was added. The noise of
a change falls to 0.92 to 1.08 codes in the same run, where the 1/f part
holds about half of it. The upper window multiple is
now held to 12 bits, which moved the 5.8 GHz upper edge from +6.047 to
+6.020 dB raw and narrowed the accumulator by one bit.

The flow gave 19753 um2 with the same slack and no violation
(``FLOW_CORES=2 sh flow/run.sh`` on commit 6f31043). The first
version, which cleared the accumulator when a pass started and scaled the
changes to quarter codes, came to 21301 um2 and then 20134 um2, above the
20000 um2 of the row flow_area. Clearing it once a reading has ended, while
the sequencer waits for rf_ack to fall, saved the rest.

19.4 Attempts at the noisy row
------------------------------

The rows selftest_noise_good_fails and selftest_noise_stuck_passes hold
the counts of the noisy testbench at 0, on both bounds at the four
corners. Three attempts were recorded.

1. 32 conversions a level (the design now). Every stuck switch failed in
   every run, and every good part passed except one run of 200 at fringe
   slow_hot, which failed the 2.3 GHz band (``signoff sim`` of the
   selftest_noise bench on both configurations at the four corners, commit
   6f31043). Parts just beyond 8 and 20 dB passed in 11 of 3200 sequences
   of a direct run (alolna4 Self-Test Sequencer description, section 9.1).
2. 64 conversions a level, in a scratch copy of the RTL. The fringe
   slow_hot good part passed all 200 runs in a direct Icarus run, but the
   flow gave 20093 um2, above the 20000 um2 of flow_area. With the
   SETTLE and ADC_WAIT compares narrowed to the counter bits that their
   states can reach, the flow gave 20044 um2, still above it, although
   synthesis alone had shown 230 um2 less. The good part again passed all
   200 runs at fringe slow_hot with the seed of the row's bench.
3. Windows with the noise on the reject side. With each edge moved by one
   standard deviation of a limit part's reading at 32 conversions, on top
   of the mismatch shift, the 2.3 GHz lower edge passes the fringe
   slow_hot good part, whose margin less its own shift becomes -0.014 dB,
   so the row window_accept_margin would fail. Three standard deviations
   give -0.65 dB. The windows therefore still leave the noise out. This
   was a scratch computation, not kept, on the limit parts of
   tb/selftest_readings.csv with the change noise of attempt 1.

The noise of a change must fall to about 0.27 codes before three standard
deviations fit on each side of the 2.3 GHz guard at slow_hot. Averaging
alone can't get there, because the 1/f part of about 0.5 codes stays, so
the remaining repair is in the circuit: the vbd network's and the
detector's 1/f noise, and the gate bias resistor's thermal noise. The rows
stay in signoff/pending until then.
