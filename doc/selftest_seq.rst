==================================
alolna4 Self-Test Sequencer Rules
==================================

selftest_seq is not built yet. This page holds the rules it must follow, so
that the cases found against the plan are built in from the start. Each rule
stands in signoff/pending until the sequencer and its testbench cases exist.

1 Sequence
==========

The sequencer steps the four bands at a tester tone of -30 dBm, as the
architecture gives it, in this fixed order.

.. list-table::
   :header-rows: 1

   * - Step
     - band[1:0]
     - band_ghz
     - EN2 EN1 EN0
     - band_fail bit
   * - 1
     - 0
     - 2.3
     - 1 1 1
     - 0
   * - 2
     - 1
     - 2.5
     - 0 1 1
     - 1
   * - 3
     - 2
     - 3.5
     - 0 0 1
     - 2
   * - 4
     - 3
     - 5.8
     - 0 0 0
     - 3

The output band[1:0] is valid before rf_req rises and stays valid until
rf_ack has fallen, so the tester always knows which tone is asked for. After a
timeout on rf_ack the sequencer drops rf_req, waits for rf_ack to fall (also
bounded) and only then moves on, so the tester can't stay one band behind.

2 ADC Handshake
===============

adc_req and adc_valid use a four-phase handshake. adc_req stays high until
adc_valid rises, the code is taken on that edge, adc_req then falls, and the
next request waits until adc_valid has fallen. A held adc_valid therefore
can't be taken twice. The testbench has cases with a held adc_valid, a late
one and a missing one.

3 Code Floor
============

A band fails when its input change is below 8 codes. One code is VDD/4096,
which is 0.322 mV at 1.32 V, so the input reading at -30 dBm must be at least
2.6 mV at every corner, or 0.26 mV at -40 dBm by square law. The detector
bench prints din_mv at every corner, and the testbench quantizes at the
85 C detector level.

4 Settling Count
================

The settling count is derived from the loaded DET time constant at the
slowest corner: the detector's own output resistance and filter, plus the
largest DET load of pin, ADC sampling capacitor and tester, which must be
given with the ADC. The detector bench and the co-simulation load DET with
that capacitance once it is fixed.
