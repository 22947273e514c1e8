=====================
alolna4 Datasheet
=====================

1 Description
=============

alolna4 is a four-band switchable low-noise amplifier for a WiMAX receiver on
IHP SG13G2 at 1.2 V. An inductively degenerated cascode (M1, M2) drives an LC
tank whose capacitance is stepped by three switched cap_cmim branches, so one
core covers 2.3, 2.5, 3.5 and 5.8 GHz. A source follower drives the 50 ohm
output through a 6 pF DC block. Two matched square-law NMOS detectors, tapped
through small cap_cmim capacitors at the input and output pins, give DC
outputs in test mode, so that a tester with one CW source and a DC voltmeter
can read the gain of each band. Inductors are lumped models with a Q of 10
and stay outside the drawn blocks.

The diagram below shows the signal path and the detector taps.

::

            Cb        Lg                      tank --+-- Lt --+-- VDD
   RFIN o---||---+---^^^^---+ M1 gate (M2 above)     |   RL ----+
         |       |          |                        +-- C0 -- SW0 (EN0)
        tap      Ld         Ls                       +-- C1 -- SW1 (EN1)
         |       |          |                        +-- C2 -- SW2 (EN2)
    det_pair    VB1        VSS                       +-- out_buffer --||--+-- o RFOUT
         |    (lna_bias)                                                   |
       DET_IN                                                             tap
                                                                           |
                                                                       det_pair
                                                                           |
                                                                        DET_OUT

An optional self-test sequencer, selftest_seq, steps the four bands for a
production test through the receiver's auxiliary ADC (section 8).

Every leaf block is drawn: the core (cascode, capacitor bank and cascode
decap), the output buffer, the bias and the detector pair with its taps, by
layout/lna_core.py, layout/out_buffer.py, layout/lna_bias.py and
layout/det_pair.py. Each passes the kit's KLayout DRC and netgen LVS. Unless
a figure says otherwise, every block is simulated in ngspice with the kit's
models from its extraction: Magic's capacitance, with the fingers of each
device merged and the outer gate fringe that the kit's multi-finger model
drops added back (design notes, section 3.7), so that they carry the
capacitance of Magic's own per-finger netlist. Couplings under 0.1 fF are
moved to ground at both ends (design notes, section 16). The inductors, and the lead
from M2's gate to the cascode decap (30 pH for its 29.1 um), are lumped
models. The kit's own multi-finger netlist of every block, which keeps 1/ng
of the outer gate fringe, is the other bound of what silicon may carry, and
every row that the fringe moves is signed off on it as well
(signoff/alolna4_kit.toml).

2 Pins
======

The pins are listed below in the order of the top-level subcircuit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFIN
     - in
     - 50 ohm RF input, DC blocked
   * - RFOUT
     - out
     - 50 ohm RF output, DC blocked
   * - EN0, EN1, EN2
     - in
     - Thermometer band enables from the control register
   * - TEST
     - in
     - Test mode, enables both detectors
   * - IBIAS
     - in
     - 50 uA bias current into the pin
   * - DET_IN, DET_OUT
     - out
     - Detector outputs, read against the part's own VDD pin. Each pin is
       driven by a source follower that is on only in test mode, and is
       specified into 1 pF to ground (pad, ESD diodes and the auxiliary
       ADC's sampling input), which settles with a time constant of at most
       8.9 ns (slow_cold)
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V)

3 Band States
=============

EN[2:0] is a thermometer code. Each enable switches one branch capacitor onto
the tank.

.. list-table::
   :header-rows: 1

   * - Band
     - EN2 EN1 EN0
     - Tank window (8%)
   * - 5.8 GHz
     - 0 0 0
     - 5.34 to 6.26 GHz
   * - 3.5 GHz
     - 0 0 1
     - 3.22 to 3.78 GHz
   * - 2.5 GHz
     - 0 1 1
     - 2.30 to 2.70 GHz
   * - 2.3 GHz
     - 1 1 1
     - 2.12 to 2.48 GHz

The gain settles after a band change as the switch gates charge through
their feeds and the drains of the switches that turn off are pulled up.
With EN driven through 10 kohm with 2 ns edges, the weakest driver that the
part allows, the gain comes within 0.1 dB of its final value within the
times below after the change from the neighbouring state (settling bench,
``signoff sim tools/plots.toml settling`` at the four corners, extracted
core and buffer with the whole fringe, circuit of commit 78f3931, not run
again since the follower, the match and the bank were changed). The
slowest changes are those that turn a switch on. An earlier record of the
same bench ran with the control register's 1 kohm and 100 ps edges,
because the bench set its driver before the stimulus file set it again,
and gave at most 35 ns at slow_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.3 GHz
     - 2.5 GHz
     - 3.5 GHz
     - 5.8 GHz
   * - typical
     - 9.7 ns
     - 31 ns
     - 30 ns
     - 29 ns
   * - slow_cold
     - 13 ns
     - 44 ns
     - 43 ns
     - 35 ns
   * - slow_hot
     - 9.7 ns
     - 34 ns
     - 33 ns
     - 34 ns
   * - fast_cold
     - 7.7 ns
     - 25 ns
     - 25 ns
     - 22 ns

4 Electrical Characteristics
============================

Every figure of this section is simulated in ngspice with the kit's models.
Every block is simulated from its extraction with the whole gate fringe,
unless the source column says otherwise. A row holds
at the four corners of the table below, in every band state, unless its own
entry in signoff/alolna4.toml gives fewer corners or a band, with the
reason.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

The margin is the distance of the worst figure inside its limit. Rows marked
stretch are printed but gate nothing. Where a row is judged on both fringe
bounds, its least, greatest and margin are taken over both runs, so the
margin is the worse of the two. The one negative margin, of the good part
with the DET pins' noise, stands in signoff/pending (section 8).

.. include:: characteristics.rst

The rows that the gate fringe moves are held on the kit-ng netlist in their
own configuration. The table below gives them alone, with their figures in
each band. Every row holds there as well.

IIP3 at 3.5 GHz is -5.25, -5.20, -4.30 and -6.06 dBm at typical,
slow_cold, slow_hot and fast_cold, against the project's -8 dBm at every
corner and the specification's stretch goal of -12 dBm (row
iip3_every_corner, fringe netlist, CI run of .ci/run on commit e14307d). Supply power at typical, 1.2 V
and 27 C is 16.06 mW in every band state.

.. include:: characteristics_kit.rst

The stability bench holds every inductor at a Q of 10 over its whole sweep.
With the fixed loss of the other benches instead, a copy of the bench read
K_min of 83.3 against 82.5 at typical in the 2.3 GHz state, and a greatest
abs(delta) of 0.60 against 0.85 in the 5.8 GHz state (signoff sim of the
stability bench with each setting, schematic circuit of commit 4039816), so
the lossier inductors flatter delta most.

The figure below gives S21, S11 and S22 from 1 to 8 GHz in each band state,
from the sparam bench's 50 MHz sweeps at typical (extracted core and
buffer). It is generated by make plots from ``signoff sim tools/plots.toml
sparam --corner typical --at band_ghz=2.3,2.5,3.5,5.8`` on the circuit of
commit b0f9170 (fringe netlist). At the band centres S22 reads -9.2,
-9.3, -10.4 and -13.2 dB in the 2.3, 2.5, 3.5 and 5.8 GHz states.

.. image:: sparam_typical.png

The same conditions from 0.1 to 15 GHz are written as Touchstone files, one
for each band state, by make touchstone (build/touchstone/alolna4_2g3.s2p to
alolna4_5g8.s2p). In these files the loss of each inductor is set for a Q of
10 at the band centre.

The tank impedance below is read with a 1 A AC current into the tank node,
loaded by M2 and the follower, from 0.5 to 1.5 times each band centre. At
typical the peaks lie at 2.313, 2.509, 3.389 and 5.420 GHz with 84, 87, 118
and 176 ohm (every block extracted, fringe netlist, make plots from
``signoff sim tools/plots.toml tank --corner typical --at
band_ghz=2.3,2.5,3.5,5.8``, circuit of commit b0f9170). The 3.5 and
5.8 GHz states are centred between the two fringe bounds, so on this
netlist their peaks lie low and on the kit-ng netlist high by about as
much. The 2.3 and 2.5 GHz states sit about 2 % higher, which narrows the
spread of their gain over the corners for the self-test windows (alolna4
Design Notes, section 18).

.. image:: tank_typical.png

5 Model
=======

The Python model (model/lna_model.py, numpy and scipy) predicts the tank
centre, gain and noise figure of each band state from short block
simulations at the same corner, on the extracted core. The core deck gives
gm, gmb, gds, Cgs and Cgd with overlap, the junction capacitances and the
channel noise of M1 and M2 at their bias, the admittance at the tank port,
and each branch capacitor with its switch on and off from two probes of its
branch node. The follower deck gives the gain into 50 ohm and the input
admittance, and every inductor and capacitor of the top level is simulated
at the band with its Q of 10.

The tank centre is the impedance peak of Lt, the fixed tank capacitance and
conductance, and the three branches. The gain is the nodal solution of the
match, M1, the cascode and the extracted wiring, into the tank and through
the follower, with the stage's own loading of the tank through the cascode.
The noise figure adds the match losses, the channel and induced gate noise
of M1 (taken as uncorrelated, with delta equal to 2 gamma), the channel
noise of M2 and the thermal noise of the tank losses. The detector taps, the
follower's noise and the bias noise are left out.

The model bench also simulates the transistor S21 at the same corner and
band. The table below gives the model gain less that S21 in dB (model_gain
rows of the CI run of .ci/run on commit e14307d, every block extracted with the whole gate fringe and as the
kit's multi-finger netlist).

.. list-table::
   :header-rows: 1

   * - Corner and netlist
     - 2.3 GHz
     - 2.5 GHz
     - 3.5 GHz
     - 5.8 GHz
   * - typical, fringe
     - +0.159
     - +0.187
     - +0.167
     - -0.088
   * - typical, kit-ng
     - +0.066
     - +0.076
     - +0.056
     - -0.227
   * - slow_cold, fringe
     - +0.159
     - +0.168
     - +0.131
     - -0.163
   * - slow_cold, kit-ng
     - +0.079
     - +0.082
     - +0.046
     - -0.315
   * - slow_hot, fringe
     - +0.135
     - +0.145
     - +0.118
     - -0.148
   * - slow_hot, kit-ng
     - +0.070
     - +0.071
     - +0.042
     - -0.312
   * - fast_cold, fringe
     - +0.124
     - +0.188
     - +0.238
     - +0.007
   * - fast_cold, kit-ng
     - +0.043
     - +0.061
     - +0.079
     - -0.125

At typical on the fringe netlist the model's tank centres lie at +0.91,
+0.63, -2.92 and -5.83 % (model bench, ``signoff sim signoff/alolna4.toml
model --corner typical``, circuit of commit b0f9170) against +0.58, +0.36,
-3.18 and -6.56 % from the tank bench of the CI run, within 0.73
percentage points, and its noise figure lies below the noise bench (1.68
against 2.08 dB at 3.5 GHz), since
the follower and the bias are silent in it. At typical it takes 68.8 mS of
gm, 131 fF of Cgs and 71 fF of Cgd for M1, and 439 fF (fringe, at 3.5 GHz) of
fixed tank capacitance (model bench at typical, circuit of commit b0f9170). The model holds
the cascode gate at AC ground, which the 8 pF decoupling now makes true
(design notes, section 4.8).

6 Tank Yield
============

The yield bench simulates one mismatch sample a run. The kit's mismatch
libraries and the sample's seed reach every block deck, and the bench prints
in_window, which is 1 when the model's four tank centres lie within 8 % of
their bands, and the signed worst error. The table below gives the results,
all from the model on the extracted core.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples
     - Share in window
     - Worst error
   * - Row tank_yield, slow_hot, 1.08 V
     - 10
     - 1.0
     - see below
   * - Row tank_yield, fast_cold, 1.08 V
     - 10
     - 1.0
     - see below
   * - make yield, slow_hot, 1.08 V
     - 200
     - 1.0
     - -6.13 % (5.8 GHz)
   * - make yield, fast_cold, 1.08 V
     - 200
     - 1.0
     - +4.02 % (2.3 GHz)

The two row entries are from the CI run of .ci/run on commit e14307d, which prints the share and not the
worst error of the model. The transistor row tank_centre_mismatch of the
same run, ten samples at each of those corners at 1.08 V, read -6.98 % at
worst (slow_hot, 5.8 GHz). make yield was not run again on the retuned
bank, and its entries are the record of commit 488d3ea, where it ran
``signoff sim signoff/alolna4.toml yield --corner slow_hot,fast_cold --at
vdd=1.08 --samples 200`` (core and buffer extracted with the
whole gate fringe) on five cores, with no failed run. The spread within a
corner is small (sigma 0.02 to 0.09 percentage points), so the yield is set
by the corners, which leave at least 1.87 points of margin. The yield was
not run on the kit-ng netlist, whose tank centres at the same corners lie
as far on the other side of each band centre (section 4).

.. image:: yield.png

Against the transistor row tank_centre_mismatch at the same corners and
seeds (CI run on commit 36e73ac, before the bank was centred between the
bounds), the model's centres lay -0.03 to +0.17 percentage points from it
on average, and 0.32 points at most (slow_hot, 5.8 GHz). That comparison
was not repeated since. Each block deck draws
its own mismatch from the seed, so a model sample and a transistor sample
with the same seed are not the same part.

7 Detector Self-Test
====================

Each detector reading is the change of its DC output, against VDD, between
the tone off and the tone on. The gain reading is 10 log10 of the ratio of
the output and input readings less one conversion ratio, -12.2545 dB, taken
by the calibration run at typical in the 3.5 GHz band with every block
extracted (make calibrate: raw_db 0.329037, pins_db 12.583568, circuit of
commit b0f9170, fringe netlist with the couplings under 0.1 fF moved to
ground). The output tap divides about
12 dB more than the input tap, and the ratio absorbs that difference.

The detector rows are in the table of section 4. Each DET pin settles into
its 1 pF load with a time constant of at most 8.9 ns (slow_cold, schematic
detector, from a fit of the reading's settling in the detector bench). The
bench starts in test mode from its operating point, reads the tone-off
level from 5 to 25 ns, starts the tone at 25 ns and reads the tone-on level
8 time constants later.

The figure below gives both readings in the 3.5 GHz state against available
tone power from -50 to -25 dBm at typical. Both follow the square law,
referred to -40 dBm, within 0.12 dB from -50 to -30 dBm, and fall 0.09 dB
(input) and 0.16 dB (output) below it at -25 dBm. The gain reading stays
between 12.50 and 12.58 dB from -50 to -30 dBm and reads 12.51 dB at
-25 dBm (every block extracted, fringe netlist, make plots from
``signoff sim tools/plots.toml detector_power --corner typical --at
band_ghz=3.5 --at rf_dbm=-50,-45,-40,-35,-30,-25``, circuit of commit
b0f9170).

.. image:: detector_typical.png

7.1 S21 from the Detector Reading
---------------------------------

With a 50 ohm source and load, V(in) is V_source (1 + S11)/2 and S21 is
2 V(out)/V_source, so the S21 of a part is its gain reading plus
20 log10 abs(1 + S11), with S11 characterized by the sparam bench. The
table below gives this S21 beside the simulated one at typical with a
-40 dBm tone (every block extracted, fringe netlist, tools/derived_s21.py
from the runs ``signoff sim tools/plots.toml sparam`` and ``detector_power
--at rf_dbm=-40`` at typical in the four band states, circuit of commit
b0f9170).

.. list-table::
   :header-rows: 1

   * - Band
     - Gain reading
     - S11
     - S21 from the reading
     - Simulated S21
     - Difference
   * - 2.3 GHz
     - 13.257 dB
     - -13.31 dB
     - 14.367 dB
     - 14.439 dB
     - -0.071 dB
   * - 2.5 GHz
     - 12.412 dB
     - -11.29 dB
     - 14.216 dB
     - 14.273 dB
     - -0.057 dB
   * - 3.5 GHz
     - 12.584 dB
     - -10.69 dB
     - 13.973 dB
     - 14.027 dB
     - -0.054 dB
   * - 5.8 GHz
     - 11.799 dB
     - -9.73 dB
     - 12.483 dB
     - 12.667 dB
     - -0.185 dB

The detector's own gain error explains only -0.052 to +0.002 dB of these
differences. The rest comes from the transient pin gain in test mode sitting
below the small-signal S21 corrected by S11. Test mode on against off and
large signal against small signal were not run apart, so the cause is not
separated further. This derivation needs the part's own S11. The self-test
of section 8 judges the raw ratio against windows that hold for any S11
within the characterized range instead.

7.2 Tester's Procedure with a DC Voltmeter
------------------------------------------

A part is checked band by band with one CW source and a DC voltmeter on
DET_IN, DET_OUT and VDD, with the rules of the self-test sequencer of
section 8. Every reading is taken at the self-test tone, the band centre at
-25 dBm available at RFIN, as follows.

1. Apply VDD and the 50 uA IBIAS, set EN[2:0] for the state and raise TEST.
2. With the source off, wait 1 us and read VDD less each DET pin.
3. Turn the source on at the tone, wait 1 us and read again.
4. Repeat steps 2 and 3 sixteen times. Each detector change is the mean of
   the sixteen differences between steps 2 and 3.

Each band is read in its own state at its own centre. It passes when its
input change is at least 8 VDD/4096 and the ratio of its output change to
its input change lies between LOWER/1024 and UPPER/1024 of that band
(section 8.1). The same windows serve the sequencer and the tester, and no
reading is taken at any other level.

A stuck band switch is found with two more readings: EN = 111 at the
2.5 GHz tone and EN = 011 at the 2.3 GHz tone. With out(code, tone) the
output change of each reading, the pair separation is
10 log10 [out(111, 2.3) out(011, 2.5) / (out(111, 2.5) out(011, 2.3))],
which must be at least the pair guard of section 8.1 (1284/1024, or
0.983 dB). The 2.3 and 2.5 GHz bands both fail when it is not. A switch
stuck in the other states moves a band out of its window (section 8.1
gives which check catches each fault).

The source power cancels in each factor of the pair separation only if it
repeats between the two readings at one tone, and any change of it between
them enters the separation in full. The guard leaves 0.236 dB on either
side after one ADC code of error on each change (section 8.1). A tester
keeps within that when its source repeats its power within 0.05 dB between
two readings at one tone, which costs at most 0.1 dB over the two tones,
and its voltmeter reads each DET pin within 10 uV. The least output change
of the four pair readings is 18 codes, 4.75 mV (fringe netlist, slow_hot,
EN = 111 at 2.5 GHz, from the testbench codes of the record behind
section 8.1), so the voltmeter costs at most 0.019 dB a change and 0.08 dB
over the four. Within one
window reading the source must not move between the reads of DET_IN and
DET_OUT, since that change enters the ratio in full.

Each DET pin also carries its own noise, 0.81 to 1.08 mV rms from 100 kHz
to 20 GHz, which the voltmeter's aperture removes, and a 1/f part, which
it does not. With reads of 20 ms every 100 ms, one difference of step 4
carries 0.21 to 0.23 mV rms, the mean of four alternations 0.10 to
0.11 mV, and the mean of sixteen 0.048 to 0.054 mV, the same at every
corner on both bounds within those ranges (tools/change_noise.py on the
spectra of benches/det_noise.sp, an estimate from ``.noise``). About three
quarters of that variance comes from frequencies below 10 Hz, where the
bench's 1/f density is extended and not simulated. With sixteen
alternations the pins cost 1.1 % of the least pair change of 4.75 mV,
0.049 dB rms a change and 0.099 dB rms over the four, which is the largest
term of the budget. After the source's 0.1 dB and the voltmeter's 0.08 dB,
0.056 dB of the guard's 0.236 dB is left on either side, about half a
standard deviation of the pins' noise, so a pair separation read within
0.3 dB of the guard can fall on either side of it and should be read
again. The least input change of a window reading, 7.04 mV, carries the
same noise at 0.8 %, 0.04 dB rms of the ratio with its output change,
against a guard of at least 0.27 dB.

8 Self-Test Sequencer
=====================

selftest_seq runs the production self-test through the receiver's 12-bit
auxiliary ADC (one code is VDD/4096) at a tester tone of -25 dBm. It takes
six readings: each band in its own state at its own tone, in the order 2.3,
2.5, 3.5 and 5.8 GHz, then the 2.3 GHz state (EN = 111) at the 2.5 GHz tone
and the 2.5 GHz state (EN = 011) at the 2.3 GHz tone. Its ports, sequence,
waits and constants are given in the alolna4 Self-Test Sequencer
description. For each reading it sets EN and raises TEST, waits 8 clocks
(400 ns at 20 MHz), takes 32 input and 32 output codes in turn with the tone
off, asks the tester for the tone of band[1:0] with rf_req, waits again,
takes 32 codes of each pin with the tone on, and drops rf_req. Each change
is the difference of the two sums over 32, rounded to the nearest code.
The averaging holds the pins' own noise on a change to 0.92 to 1.08 codes
rms, against 4.4 to 5.3 codes from one conversion.

A band fails when its input change is below 8 codes, or when its output
change lies outside that band's window, LOWER/1024 to UPPER/1024 times the
input change. The pair check fails the 2.3 and 2.5 GHz bands together when
out(111, 2.3) out(011, 2.5) 1024 is below PAIR_GUARD out(111, 2.5)
out(011, 2.3), since it can't tell which of the two states moved.
band_fail bit n belongs to the n-th band of the order above, and every wait
is bounded.

The tester answers rf_req by setting its CW source to the centre of the band
shown on band[1:0] at -25 dBm available at RFIN, and raises rf_ack once the
tone is on. It turns the tone off when rf_req falls and then drops rf_ack.
At the end it reads done, pass and band_fail.

With the pins' own noise on every conversion, the sequencer failed the good
part in 1 of 200 sequences at slow_hot on the fringe bound (its 2.3 GHz
band) and in none at the other corners or on the kit-ng bound, and it
passed none of the 600 stuck-switch sequences at any corner on either
bound (section 8.2, an estimate from ``.noise``). The windows of section
8.1 leave that noise out, so a part just beyond 8 or 20 dB can pass on a
noisy reading, which 11 of 3200 sequences of the parts just beyond the
limits did (alolna4 Self-Test Sequencer description, section 9.1). Both
stand open in signoff/pending.

8.1 Windows and Guard Bands
---------------------------

The windows judge S21 against the specification's 8 to 20 dB. Each edge is
set from the reading at -25 dBm of a part trimmed to just inside the limit
(19.8 to 20.0 dB or 8.0 to 8.2 dB), the worst over the four corners and
both fringe bounds, and is moved to the reject side by the greatest
detector mismatch shift. The trim is given in the alolna4 Self-Test
Sequencer description, section 7.1. tools/selftest_windows.py (make
selftest-runs) derives the windows from the recorded transistor runs below
and writes them to rtl/selftest_windows.svh. The section below is generated
by the same script and gives the S21 range that passes in each band without
noise.

.. include:: selftest_windows.rst

8.2 Checks
----------

The table below lists the sequencer's own checks and their results. Rows
named by the CI run come from the run of .ci/run on commit e14307d.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Self-checking testbench, 4119 checks over 126 cases: the good part,
       one raised and one lowered part and the six stuck switches at every
       corner on both fringe bounds, and band-edge cases
     - 0 failures, 4 listed misses: S2 stuck on at fringe typical and
       fast_cold and kit-ng typical and fast_cold, which fails the part but
       leaves the 3.5 GHz band unflagged
     - selftest bench, CI run
   * - Serial judge against 64-bit reference products, 12348 window and
       2572 pair judgements, and 400 readings of random codes against their
       rounded sums
     - 0 failures
     - selftest bench, row selftest_judge, CI run
   * - Good part with the DET pins' noise on every conversion, 200
       sequences at each corner on each bound (estimate from ``.noise``)
     - 1 of 200 failed at fringe slow_hot (2.3 GHz band), none elsewhere
     - selftest_noise bench, row selftest_noise_good_fails, CI run
   * - Each stuck switch with the same noise, 600 sequences at each corner
       on each bound
     - none passed
     - selftest_noise bench, row selftest_noise_stuck_passes, CI run
   * - Reset test in Icarus
     - 0 unknown outputs
     - selftest bench, CI run
   * - Worst setup and hold slack, slow and fast corners, 5 % derate
     - 36.11 ns and 0.090 ns
     - selftest_flow bench, CI run
   * - Detailed-route violations
     - 0
     - selftest_flow bench, CI run
   * - Standard-cell area and cells, fill and taps aside
     - 19753 um2, 1534 cells (127 flops)
     - selftest_flow bench, row flow_area, CI run
   * - Least distance outside its window of a raised or lowered part
     - 0.372 dB (fringe) and 0.450 dB (kit-ng)
     - window_reject bench on both bounds, CI run
   * - Least distance inside its window of a good part, less the mismatch
       shift
     - 0.273 dB (fringe) and 0.454 dB (kit-ng)
     - detector bench at -25 dBm on both bounds, row
       window_accept_margin, CI run
   * - Pair separation less the pair guard, four corners
     - 1.01 dB at least (fast_cold)
     - states bench, row pair_margin, CI run
   * - Least input change at the tone, four corners
     - 12.52 mV (fringe) and 7.04 mV (kit-ng), 38 and 21 codes at 1.32 V
     - detector bench at -25 dBm, CI run
   * - Least input change at fast process, 85 C, 1.08 V
     - 9.54 mV (fringe) and 7.19 mV (kit-ng), 29 and 22 codes at 1.32 V
     - detector bench at -25 dBm, CI run
   * - Co-simulation with the transistor amplifier at typical
     - pass, band_fail 0000, done at 23.8 us
     - ``make cosim``, commit dea9ea4

In the co-simulation the sequencer in Icarus drove the amplifier in ngspice
through d_cosim, with the serial judge and the windows that came before
those of section 8.1. It read input changes of 45, 56, 58 and 51 codes and
output changes of 121, 112, 80 and 46 codes in the four bands, and a pair
separation of 4.34 dB from the two cross readings. Those codes fall inside
the windows of section 8.1 as well, which was worked from the printed codes
and not run. The inductors kept a Q of 10 at 3.5 GHz for the whole
sequence, which raises the 2.3 GHz reading and lowers the 5.8 GHz one
against the sign-off benches.

9 Layout
========

All four leaf blocks are drawn from the kit's PCells, with every placement
and wire typed in their scripts. The table below gives their drawn size and
the kit-rule margins of the project's own script (farthest N+ area from a
substrate tie against LU.b's 20 um, and the least margin beside a wide
line), and the wiring capacitance that Magic extracts. For every block the
kit's KLayout DRC finds no error and netgen LVS matches the schematic.

.. list-table:: Drawn blocks (CI run of .ci/run on commit e14307d)
   :header-rows: 1

   * - Block
     - Script
     - Size (um)
     - Area (um2)
     - Farthest N+ from a tie (um)
     - Least wide-line margin (um)
     - Wiring (fF)
   * - lna_core
     - layout/lna_core.py
     - 210.8 by 76.5
     - 16119
     - 8.1
     - 0.43
     - 354
   * - out_buffer
     - layout/out_buffer.py
     - 99.6 by 76.0
     - 7571
     - 4.0
     - 0.31
     - 201
   * - lna_bias
     - layout/lna_bias.py
     - 58.0 by 62.3
     - 3618
     - 2.7
     - 0.60
     - 160
   * - det_pair
     - layout/det_pair.py
     - 65.7 by 58.3
     - 3829
     - 3.7
     - 0.06
     - 193

.. image:: lna_core_layout.png

The cascode sits along the bottom of the core, with the TopMetal1 tank bus
above it. The three branches stand over the bus in one orientation, each
capacitor with its bottom plate toward its switch, and the supplies run on
Metal3 and Metal4 around the cell. The rsil XRS1 lies between XC1's bottom
plate and its switch, across the branch's route. The 8 pF cascode decap stands left of
the supply column, level with M2's gate strap. Its top plate has its own
pin (decap) 1.1 um from the vcas pin, and lna_top joins the two through the
drawn lead of 29.1 um (14.7 um to the top plate and 14.5 um from the bottom
plate to the tie row), modelled as 30 pH in series.

.. image:: out_buffer_layout.png

In the buffer the follower and sink sit side by side under the output
capacitor, with the follower's gate strap on the input pin, a 2 um source
strap along both devices, and a substrate tie row under both gate bars.

.. image:: lna_bias_layout.png

In the bias the PMOS mirror (xp0, xp1 and xp2, 6, 16 and 2 fingers) shares
one gate line of 24 fingers with its drain strips spread so that the
centroids of all three fall within 0.7 finger of each other, with two
dummy fingers at each end. The NMOS pair xn0 and xn1 is one ABBA row with a
two-finger dummy on each side. A ptap row runs along the NMOS row and its
gate line and an ntap row along the PMOS one. The 2 pF and 0.5 pF decaps
sit above the rows.

.. image:: det_pair_layout.png

In the detector pair the two square-law devices share one row of twelve
fingers in the order ABBAABBAABBA, with a dummy device at each end, and
their 145 kohm loads are eight rppd segments each in the same interleave
between dummy segments. The input detector's filter and pin driver sit on
the left and the output detector's, mirrored, on the right. Each tap sits
under its pin: xti at the left edge under the RFIN tab, and xto with xts
at the right edge under the RFOUT tab, so the lead from each pin to its tap
is a few um long and extracted (2.1 fF on rfin and 0.9 fF on rfout).

The blocks' own rows, in the same run, are listed below.

.. include:: characteristics_core.rst

.. include:: characteristics_buffer.rst

.. include:: characteristics_bias.rst

.. include:: characteristics_detectors.rst

10 Budgets
==========

The plan's budgets are compared below with the figures of the CI run of
.ci/run on commit e14307d, every block extracted with the whole gate fringe
(fringe) and as the kit's multi-finger netlist (kit-ng).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Figure
   * - Supply power at typical
     - 13.7 mW, 16.5 mW with the follower of architecture section 7
     - 16.06 mW
   * - Gain at typical
     - 13 to 17 dB in every band
     - 12.67 to 14.44 dB (fringe), 15.10 to 15.59 dB (kit-ng)
   * - Gain at every corner
     - 11 to 18.5 dB (row gain_margin)
     - 11.21 to 15.75 dB (fringe), 12.72 to 16.68 dB (kit-ng)
   * - Tank centre at typical
     - within 2 %
     - -6.56 to +0.58 % (fringe), +0.28 to +3.88 % (kit-ng)
   * - Noise figure at typical
     - at most 3.8 dB
     - 2.08 to 3.13 dB (fringe), 1.87 to 2.52 dB (kit-ng)
   * - Least K at fast_cold
     - at least 1.2
     - 15.33 (fringe), 18.70 (kit-ng)
   * - Input detector reading at -40 dBm, every corner
     - at least 0.2 mV
     - 0.401 mV (fringe), 0.224 mV (kit-ng)
   * - Detector reading error
     - 1.2 dB before mismatch
     - 0.19 dB worst
   * - Detector filter time constant
     - at most 5 ns
     - 8.9 ns with the 1 pF pin load (slow_cold)
   * - Compression of a 20 dB part at the -25 dBm tone
     - at most 0.5 dB
     - 0.27 to 0.57 dB below 5.8 GHz, up to 0.67 dB at 5.8 GHz (design
       notes, section 17.5, commit 24c20f6)

The tank centre misses the plan's 2 % at typical in the 3.5 and 5.8 GHz
states on the fringe netlist and in the 2.3, 2.5 and 5.8 GHz states on the
kit-ng one, because the bank is centred between the two fringe bounds,
which differ by about 100 fF on the tank, and the two lowest bands sit
about 2 % above that midpoint. The specification's 8 % holds on both.
The gain at typical misses the plan's 13 dB in the 5.8 GHz state on the
fringe netlist, where XRCF takes gain off so that the kit-ng parts stay
below 18.5 dB.
The detector time constant exceeds the plan's budget because the plan did
not load the pin. The reading windows follow the loaded figure.

11 Comparison with the Reference Design
=======================================

The table below sets the typical figures of alolna4 beside the simulated
results of the band-switchable WiMAX LNA in Design of Band Switchable Low
Noise Amplifiers (Y.-T. Hung, 2009), Table 4.1, which used a 0.18 um CMOS
process at 1.5 V. The alolna4 figures are from the CI run of .ci/run on
commit e14307d at typical (every block extracted with the whole gate
fringe), S22 from the sparam bench of make plots on the circuit of commit
b0f9170, and IIP3 from the two-tone bench, which runs in the 3.5 GHz state
only.

The figures are listed below, alolna4 first and the reference in
parentheses.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 2.3 GHz
     - 2.5 GHz
     - 3.5 GHz
     - 5.8 GHz
   * - Supply
     - 1.2 V (1.5 V)
     - 1.2 V (1.5 V)
     - 1.2 V (1.5 V)
     - 1.2 V (1.5 V)
   * - S11 (dB)
     - -13.3 (-9.2)
     - -11.3 (-12.7)
     - -10.7 (-9)
     - -9.7 (-10.2)
   * - S22 (dB)
     - -9.2 (-9)
     - -9.3 (-9)
     - -10.4 (-10)
     - -13.2 (-15.2)
   * - Power gain (dB)
     - 14.44 (10.1)
     - 14.27 (11.1)
     - 14.03 (13.5)
     - 12.67 (15.3)
   * - Noise figure (dB)
     - 2.54 (4)
     - 2.30 (3.5)
     - 2.08 (2.8)
     - 3.13 (3.4)
   * - IIP3 (dBm)
     - not run (-7)
     - not run (-8)
     - -5.25 (-8)
     - not run (-10)
   * - Power (mW)
     - 16.06 (11.5)
     - 16.06 (11.5)
     - 16.06 (11.5)
     - 16.06 (11.5)

alolna4 gives 0.5 to 4.3 dB more gain below 5.8 GHz and 2.6 dB less at
5.8 GHz, where XRCF holds the kit-ng bound below 18.5 dB, and 0.3 to 1.5 dB
less noise figure in every band, from a lower supply at about 4.6 mW more
power. Its gain stays within 1.8 dB across the bands where the
reference's spans 5.2 dB. Its IIP3 at 3.5 GHz is 2.75 dB above the
reference's. The reference also gives P1dB, which alolna4 does not simulate.
