==================================
alolna4 Self-Test Sequencer
==================================

1 Description
=============

selftest_seq runs the production self-test of alolna4. It steps the four
bands in a fixed order, and in each band it reads both detectors through the
receiver's 12-bit auxiliary ADC with the tester's tone off and then on. A band
passes when the input detector moves by enough codes and the ratio of the two
changes lies inside the gain window. The sequencer drives EN and TEST only
while busy, and passes the control register's values through otherwise.

The block is one synthesizable SystemVerilog module (rtl/selftest_seq.sv) with
one 20 MHz clock and an asynchronous active-low reset. Every output is a flop
that the reset clears, and rf_ack and adc_valid each pass a two-flop
synchronizer before the state machine sees them.

2 Ports
=======

The ports are listed below. Every output is registered.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Reset
     - Function
   * - clk
     - in
     -
     - 20 MHz clock
   * - rst_n
     - in
     -
     - Asynchronous reset, active low
   * - start
     - in
     -
     - A rising edge starts a sequence. It is ignored while busy.
   * - reg_en[2:0], reg_test
     - in
     -
     - Values from the control register, passed to en and test while idle
   * - adc_data[11:0]
     - in
     -
     - Detector code, read while adc_valid is high
   * - adc_valid
     - in
     -
     - Code valid, four-phase answer to adc_req
   * - rf_ack
     - in
     -
     - The tester's tone is on (high) or off (low)
   * - en[2:0], test
     - out
     - 000, 0
     - To the amplifier. The band's code and 1 while busy, else reg_en and
       reg_test one clock later
   * - adc_sel
     - out
     - 0
     - Detector select, 0 for DET_IN and 1 for DET_OUT
   * - adc_req
     - out
     - 0
     - Conversion request
   * - rf_req
     - out
     - 0
     - Asks the tester for the tone of band[1:0]
   * - band[1:0]
     - out
     - 00
     - Band under test, valid before rf_req rises and held until rf_ack has
       fallen
   * - busy
     - out
     - 0
     - A sequence is running
   * - done, pass
     - out
     - 0, 0
     - Sequence finished, and every band passed. Both hold until the next
       start.
   * - band_fail[3:0]
     - out
     - 0000
     - Bit n is set when band n fails
   * - timeout
     - out
     - 0
     - A wait ran out in some band

3 Bands
=======

The bands are tested in the order of the table below, which also gives the
enable code and the band_fail bit of each.

.. list-table::
   :header-rows: 1

   * - Step
     - band[1:0]
     - Band
     - EN2 EN1 EN0
     - band_fail bit
   * - 1
     - 0
     - 2.3 GHz
     - 1 1 1
     - 0
   * - 2
     - 1
     - 2.5 GHz
     - 0 1 1
     - 1
   * - 3
     - 2
     - 3.5 GHz
     - 0 0 1
     - 2
   * - 4
     - 3
     - 5.8 GHz
     - 0 0 0
     - 3

4 Sequence and Timing
=====================

A rising edge of start clears done, pass, band_fail and timeout, raises busy
and starts the first band. Each band runs the steps below.

1. EN is set for the band and TEST is raised.
2. The sequencer waits SETTLE clocks.
3. The input and then the output code are taken with the tone off.
4. rf_req is raised, and the sequencer waits for rf_ack.
5. The sequencer waits SETTLE clocks again.
6. The input and then the output code are taken with the tone on.
7. rf_req is dropped, and the sequencer waits for rf_ack to fall.
8. The band is judged against the window (section 6).

After the fourth band busy falls, done rises and pass is set when band_fail
is 0000. EN and TEST return to reg_en and reg_test on the same edge.

Each code is taken with a four-phase handshake. adc_sel is set first, and
adc_req rises one clock later, but only once adc_valid has been seen low.
adc_req then stays high until adc_valid rises, the code is taken on that
edge, and adc_req falls. A held adc_valid therefore can't be taken as a
second code. adc_sel never changes while adc_req or adc_valid is high.

Every wait is bounded. A wait that runs out sets the band's band_fail bit and
timeout, and the sequencer goes on as follows.

.. list-table::
   :header-rows: 1

   * - Wait
     - Bound
     - On expiry
   * - adc_valid low before a request
     - ADC_WAIT
     - rf_req is dropped, then step 7
   * - adc_valid high after a request
     - ADC_WAIT
     - adc_req and rf_req are dropped, then step 7
   * - rf_ack high
     - RF_WAIT
     - rf_req is dropped, then step 7
   * - rf_ack low
     - RF_WAIT
     - Step 8

Because the band only moves on after rf_ack has fallen or its own bound has
run out, the tester can't stay one band behind.

Note that codes are requested at least 9 clocks (450 ns) after EN or TEST
changes and at least 11 clocks after an edge of rf_ack, because of the
synchronizer. With
the testbench's models (6-clock conversions, tester answers of 0.9 to 3.1 us,
tone released 0.7 us after rf_req falls), a passing sequence takes 25.7 us.

5 Parameters
============

The parameters and their defaults are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Reason
   * - SETTLE
     - 8 clocks (400 ns)
     - Covers 9 loaded DET time constants and the detector start
   * - FLOOR
     - 8 codes
     - Least input change, at most half the least reading at the tone
   * - SCALE
     - 256
     - Denominator of the window multiples
   * - LOWER
     - 107
     - 8 dB reading, rounded inward
   * - UPPER
     - 1684
     - 20 dB reading, rounded inward
   * - ADC_WAIT
     - 64 clocks (3.2 us)
     - Bound on each phase of the ADC handshake
   * - RF_WAIT
     - 65535 clocks (3.3 ms)
     - Bound on each edge of rf_ack, for the tester's source to switch

The loaded DET time constant is 8.9 ns at slow_cold with the 1 pF pin load
(detector bench), so 9 time constants are 80 ns. The detector bench also
lets the detector start for 160 ns after TEST rises before it reads the
tone-off level. SETTLE covers both.

6 Window
========

Each change is the tone-off code less the tone-on code, held at 0 when
negative, because a detector level falls with the tone on. With din and dout
the input and output changes in codes, a band passes when all of the
following hold. Products are formed at full width (23 bits with the
defaults).

* din >= FLOOR
* dout x SCALE >= din x LOWER
* dout x SCALE <= din x UPPER

The gain reading is 10 log10(dout/din) less the conversion ratio of the
detector bench, -11.81875 dB, which holds at -25 dBm within 0.17 dB. The
window is the specification's gain range of 8 to 20 dB. LOWER/SCALE is
0.418, a reading of 8.03 dB, and UPPER/SCALE is 6.578, a reading of
19.9998 dB. Note that the reading is abs(V(out)/V(in)) at the pins, which
differs from S21 by the input match term abs(1 + S11).

The self-test tone is -25 dBm of available power. The detector bench at
-25 dBm, 2.3 GHz, on the extracted core (circuit of commit 2ce5ba4,
``signoff sim signoff/alolna4.toml detector --corner slow_hot,fast_cold --at
band_ghz=2.3 --at rf_dbm=-25``) gave the readings below.

.. list-table::
   :header-rows: 1

   * - Conditions
     - VDD
     - DET level, tone off
     - din
     - dout
   * - slow_hot
     - 1.08 V
     - 0.7872 V
     - 8.94 mV
     - 12.75 mV
   * - fast_cold
     - 1.32 V
     - 0.8931 V
     - 13.61 mV
     - 46.14 mV
   * - Fast process, 85 C
     - 1.08 V
     - 0.6301 V
     - 6.87 mV
     - 13.53 mV

Over the four corners and the four bands the input change at the tone lay
between 8.94 mV (slow_hot, 2.3 GHz) and 34.2 mV, and between 6.87 mV and
15.9 mV at fast process, 85 C and 1.08 V (``signoff sim
signoff/alolna4.toml detector --at band_ghz=2.3,2.5,3.5,5.8 --at
rf_dbm=-25``, extracted core, circuit of commit c0c65c2). The least of all,
6.87 mV, is 21 codes even when counted at the largest code, 0.322 mV at
1.32 V, which is at least twice FLOOR. The rows selftest_input_change and
selftest_input_change_ff_hot hold the input change at the tone to at least
5.16 mV, twice FLOOR at 1.32 V, in every CI run. At the plan's -30 dBm the
least over the corners would be near 2.8 mV, or 8.8 codes, below twice the
floor.

7 Verification
==============

tb/selftest_tb.sv tests the sequencer with its default parameters around
behavioural models of the amplifier and detectors, the ADC and the tester.
Each DET pin takes the tone-off level and the fall with the tone on from the
readings of section 6, settles with a time constant of 8.9 ns, and starts
160 ns after TEST rises. With TEST low or IBIAS open the pin is not driven and
holds its level whatever the tone does. The output change drops to 5 % when
EN does not match the tone's band. The ADC converts with one code of VDD/4096
and answers with a four-phase adc_valid. The tester reads band as rf_req
rises and answers after a delay.

Every case checks the result (band_fail, pass and timeout), that done and
pass hold, the number of rf_req and unanswered adc_req, the band order, that
band is valid before rf_req rises and steady until rf_ack falls, the
ownership of EN and TEST, the ADC handshake and select, at least 400 ns of
settling before every code, and the order of the four codes. The cases and
their expected results are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - band_fail
     - timeout
   * - Good part at slow_hot, fast_cold and fast process at 85 C
     - 0000
     - 0
   * - IBIAS open, TEST dead, no tone
     - 1111
     - 0
   * - Dead 3.5 GHz branch
     - 0100
     - 0
   * - Window edges at 7.947, 8.051, 19.994 and 20.001 dB, both orders
     - 1010, 0101
     - 0
   * - Input change of 8, 7, 7 and 8 codes
     - 0110
     - 0
   * - Changes of up to 3950 codes, one outside the window
     - 1000
     - 0
   * - Output level rising with the tone in the 2.5 GHz band
     - 0010
     - 0
   * - adc_valid held 20 clocks, alone and with a dead 2.5 GHz branch
     - 0000, 0010
     - 0
   * - adc_valid stuck high from the sixth conversion
     - 1110
     - 1
   * - adc_valid late (50 clocks)
     - 0000
     - 0
   * - adc_valid missing in the 5.8 GHz band
     - 1000
     - 1
   * - rf_ack late (2.5 ms in the 2.5 GHz band)
     - 0000
     - 0
   * - rf_ack missing in the 3.5 GHz band
     - 0100
     - 1
   * - rf_ack stuck high in the 5.8 GHz band
     - 1000
     - 1
   * - start while busy, EN and TEST passed through before and after
     - 0000
     - 0
   * - Reset in the 3.5 GHz band, then a new sequence
     - 0000
     - 0

tb/selftest_reset_tb.sv holds rst_n low from time 0 with every other input
unknown, releases it, leaves the ADC and tester inputs unknown while idle and
then runs a sequence with no answers. It counts the outputs that were ever
unknown at a falling clock edge after the first rising one.

On the RTL of commit 6960129, ``make selftest`` (tb/run_selftest.sh, Icarus
13) printed failures = 0 over 351 checks and unknown_outputs = 0 in about 2 s.
The same script is the selftest bench of signoff/alolna4.toml. Synthesis with
``yosys -p "read_slang rtl/selftest_seq.sv; synth -top selftest_seq; stat"``
(Yosys 0.69) gave 1062 generic cells, 96 of them flops, and no latch.

8 Implementation
================

flow/run.sh takes the sequencer through the stock OpenROAD flow for
ihp-sg13g2 with the settings of flow/config.mk and the constraints of
flow/selftest_seq.sdc: a 20 MHz clock with 0.25 ns of uncertainty, port
budgets of 20 % of the period, and a derate of 5 % (0.95 early, 1.05 late).
The flow repairs at both library corners (slow: 1.08 V, 125 C; fast: 1.32 V,
-40 C) with a hold margin of 0.1 ns. The script then loads the routed design
with its extracted parasitics, one corner at a time, and prints the worst
setup and hold slack over both corners and the detailed router's violation
count (flow/figures.py).

The run below is the selftest_flow bench of signoff/alolna4.toml on commit
5995247 (``signoff sim signoff/alolna4.toml selftest_flow --corner typical``,
5 min 12 s on four cores).

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Worst setup slack, slow and fast
     - 36.92 ns
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.093 ns
     - at least 0
   * - Detailed-route violations
     - 0
     - 0
   * - Cell area, 33 % of the core
     - 22912 um2
     -

9 Co-Simulation
===============

``make cosim`` compiles selftest_seq with tb/cosim_top.sv in Icarus and runs
it inside ngspice through d_cosim (benches/cosim.sp, tools/cosim.toml). The
sequencer drives EN and TEST of the transistor-level amplifier through 1 kohm
with 100 ps edges, with the core from its extraction and the other blocks
from their schematics, at typical. tb/cosim_top.sv also holds the tester's
handshake, which switches the CW source of the band shown on band[1:0] at
-25 dBm 50 ns after rf_req, and the ADC's handshake, which takes the code two
clocks after adc_req. ngspice quantizes the selected DET pin, loaded with
1 pF, to 12 bits of VDD/4096. The inductors keep a Q of 10 at 3.5 GHz for
the whole run, so the 2.3 GHz state sees more gain and the 5.8 GHz state
less than in the sign-off benches.

The run on commit 5995247 (22 min 20 s on one core) ended with done and pass
high, band_fail 0000 and timeout low at 10.78 us. The codes it took are
listed below, with the gain reading that follows from them.

.. list-table::
   :header-rows: 1

   * - Band
     - Input, off and on
     - Output, off and on
     - din, dout (codes)
     - Gain reading
   * - 2.3 GHz
     - 2831, 2796
     - 2831, 2680
     - 35, 151
     - 18.2 dB
   * - 2.5 GHz
     - 2831, 2777
     - 2831, 2689
     - 54, 142
     - 16.0 dB
   * - 3.5 GHz
     - 2831, 2753
     - 2831, 2733
     - 78, 98
     - 12.8 dB
   * - 5.8 GHz
     - 2831, 2776
     - 2831, 2770
     - 55, 61
     - 12.3 dB
