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

Every figure in this datasheet comes from the schematic (no block is drawn
yet), simulated in ngspice with the kit's models, junction areas from the
finger geometry and estimated wire loads.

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
     - Detector outputs, read against the part's own VDD pin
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

CHARACTERISTICS_TEXT

5 Detector Self-Test
====================

Each detector reading is the change of its DC output, against VDD, between
the tone off and the tone on. The gain reading is 10 log10 of the ratio of
the output and input readings less one conversion ratio, -10.397 dB, taken by
the calibration run on the schematic at typical in the 3.5 GHz band (make
calibrate: raw_db 4.2968, pins_db 14.694). The output tap divides about 10 dB
more than the input tap, and the ratio absorbs that difference. The datasheet
S21 of a part follows from this reading and the characterized S11.

DETECTOR_TEXT

6 Budgets
=========

BUDGET_TEXT

7 Open Items
============

The Python model, the tank yield sweep, the drawn and extracted core, the
self-test sequencer and their planted faults are not built yet. They stand
in signoff/pending with their reasons, and their rules are kept in the
self-test sequencer rules and the design review table.
