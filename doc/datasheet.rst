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
and stay outside the drawn core.

The core (cascode and capacitor bank) is drawn by layout/lna_core.py and
passes the kit's KLayout DRC and netgen LVS. Unless a figure says otherwise,
it is simulated in ngspice with the kit's models on the extracted core
(Magic's capacitance, with the fingers of each device merged, as the design notes give in section 3.7),
while the bias, buffer and detectors stay schematic with junction areas from
their finger geometry. The inductors are lumped models with a Q of 10.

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

4 Electrical Characteristics
============================

The figures below come from the CI run of signoff run signoff/alolna4.toml
on commit 0efa87f (spec/values.csv), with the core simulated from its
extraction and the other blocks from their schematics. Each cell gives the
typical value and, in parentheses, the range over the four corners.

.. list-table::
   :header-rows: 1

   * - Quantity
     - 2.3 GHz
     - 2.5 GHz
     - 3.5 GHz
     - 5.8 GHz
     - Limit
   * - S21 (dB)
     - 15.75 (12.90 to 16.39)
     - 15.89 (13.21 to 16.55)
     - 15.60 (13.42 to 16.24)
     - 15.85 (15.37 to 16.58)
     - 8 to 20
   * - Transient gain after a band switch (dB)
     - 15.73 (12.86 to 16.40)
     - 15.87 (13.15 to 16.56)
     - 15.56 (13.35 to 16.25)
     - 15.80 (15.27 to 16.52)
     - 8 to 20
   * - Noise figure (dB)
     - 2.20 (1.80 to 2.56)
     - 2.00 (1.67 to 2.38)
     - 1.86 (1.51 to 2.30)
     - 2.44 (1.98 to 2.90)
     - at most 5
   * - S11 (dB)
     - -17.67 (-17.67 to -14.20)
     - -15.34 (-19.87 to -12.23)
     - -9.33 (-9.42 to -8.77)
     - -12.43 (-14.40 to -10.90)
     - at most -6
   * - Tank peak error (%)
     - -0.04 (-4.31 to 4.83)
     - 0.68 (-3.62 to 5.56)
     - 0.82 (-2.88 to 4.94)
     - 2.87 (1.70 to 3.97)
     - within 8
   * - Least K, 0.5 to 15 GHz
     - 125.9 (83.9 to 219.6)
     - 96.7 (66.3 to 164.4)
     - 39.8 (29.3 to 62.2)
     - 9.0 (8.5 to 9.8)
     - above 1
   * - Greatest abs(delta)
     - 0.59 (0.54 to 0.65)
     - 0.59 (0.54 to 0.65)
     - 0.59 (0.54 to 0.65)
     - 0.59 (0.58 to 0.86)
     - below 1

The remaining figures of the same run are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Where
     - Limit
   * - Supply power, test mode off
     - 13.58 mW in every band state
     - typical
     - at most 18 mW
   * - Least VDS above saturation (M1, M2, sink)
     - 124 mV (the sink)
     - slow_cold, 5.8 GHz state
     - at least 100 mV (own row)
   * - IIP3 at 3.5 GHz, from tones at -35 dBm
     - -10.26 dBm (typical) to -9.14 dBm
     - all corners
     - at least -12 dBm (stretch)
   * - IM3 slope between -35 and -30 dBm a tone
     - 3.04 to 3.17 dB/dB
     - all corners
     - 2.7 to 3.3 (own stretch row)
   * - Tank peak error, 10 mismatch samples at 1.08 V
     - -4.36 to 5.45 %
     - slow_hot, fast_cold
     - within 8 % (own row)
   * - Thermal noise of a lone rppd and rhigh over 4kTR
     - 0.994 to 1.000
     - all corners
     - 0.95 to 1.05 (own rows)

The stability bench holds every inductor at a Q of 10 over its whole sweep.
With the fixed loss of the other benches instead, a copy of the bench read
K_min of 83.3 against 82.5 at typical in the 2.3 GHz state, and a greatest
abs(delta) of 0.60 against 0.85 in the 5.8 GHz state (signoff sim of the
stability bench with each setting, schematic circuit of commit 4039816), so
the lossier inductors flatter delta most.

The curves below are the sparam bench's sweeps at typical with the extracted
core, on the circuit of commit 0efa87f (tools/plot_sparam.py, which writes
this plot).

.. image:: sparam_typical.png

5 Detector Self-Test
====================

Each detector reading is the change of its DC output, against VDD, between
the tone off and the tone on. The gain reading is 10 log10 of the ratio of
the output and input readings less one conversion ratio, -11.81875 dB, taken
by the calibration run at typical in the 3.5 GHz band with the extracted
core (make calibrate: raw_db 1.225003, pins_db 13.043753). The output tap
divides about 12 dB more than the input tap, and the ratio absorbs that
difference. The datasheet S21 of a part follows from this reading and the
characterized S11.

The table below gives the detector figures of the same CI run (extracted
core, schematic detectors).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Limit
   * - Gain reading less abs(V(out)/V(in)) at the pins
     - -0.10 to 0.07 dB over corners and bands
     - within 1.5 dB
   * - Same, 10 mismatch samples at typical, 2.3 and 5.8 GHz
     - -0.17 to 0.19 dB
     - within 1.5 dB (own row)
   * - Input reading at -40 dBm
     - 0.28 mV (slow_hot, 2.3 GHz) to 1.13 mV
     - at least 0.2 mV (own row)
   * - Input reading at fast process, 85 C, 1.08 V
     - 0.22 mV (2.3 GHz) to 0.51 mV
     - at least 0.2 mV (own row)
   * - RF ripple on either pin over the smaller reading, 1 pF load
     - 0.0037 at most (fast_cold, 2.3 GHz)
     - at most 0.1 (own row)
   * - Least rise of the output reading per 5 dB step, -50 to -30 dBm
     - 103 uV (slow_hot)
     - above 0 (stretch)

Each DET pin settles into its 1 pF load with a time constant of at most
8.9 ns (slow_cold, schematic detector, from a fit of the reading's settling
in the detector bench). The bench reads the tone-off level 18 time constants
after TEST rises and the tone-on level 8 time constants after the tone
starts.

6 Layout
========

The core (M1, M2, RL, the fixed capacitor, the three switched branches and
the enable inverters) is drawn by layout/lna_core.py from the kit's PCells,
with every placement and wire typed in the script. It measures 130.8 by
64.5 um (8436 um2 of cell area). The kit's KLayout DRC finds no error,
netgen LVS matches the schematic, and the project's own kit-rule script finds
no N+ area farther than 8.1 um from a substrate tie (LU.b, 20 um) and a least
margin of 0.43 um beside a wide line (CI run on commit 0efa87f, signoff run
signoff/lna_core.toml). The picture below is written by make layout-png.

.. image:: lna_core_layout.png

The cascode sits along the bottom, with the TopMetal1 tank bus above it. The
three branches stand over the bus in one orientation, each capacitor with
its bottom plate toward its switch, and the supplies run on Metal3 and
Metal4 around the cell.

7 Budgets
=========

The table below compares the plan's budgets with the figures of the same CI
run (extracted core).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Figure
   * - Supply power at typical
     - 13.7 mW
     - 13.58 mW
   * - Gain at typical
     - 13 to 17 dB in every band
     - 15.60 to 15.89 dB
   * - Tank centre at typical
     - within 2%
     - -0.04% to 2.87%
   * - Noise figure at typical
     - at most 3.8 dB
     - 1.86 to 2.44 dB
   * - Least K at fast_cold
     - at least 1.2
     - 8.5
   * - Input detector reading at -40 dBm
     - at least 0.2 mV
     - 0.28 mV
   * - Detector reading error
     - 1.2 dB before mismatch
     - 0.10 dB worst
   * - Detector filter time constant
     - at most 5 ns
     - 8.9 ns with the 1 pF pin load (slow_cold)

The tank centre at typical sits 2.87 % high in the 5.8 GHz state on purpose:
the bank is centred between two extractions of the core that disagree by
7.6 % in that state (design notes, section 3.7). The detector time constant
exceeds the plan's budget because the plan did not load the pin. The reading
windows follow the loaded figure.

8 Open Items
============

The Python model, the tank yield sweep, the self-test sequencer and their
planted faults are not built yet. They stand in signoff/pending with their
reasons, and their rules are kept in the self-test sequencer rules and the
design review table.
