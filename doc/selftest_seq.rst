==================================
alolna4 Self-Test Sequencer
==================================

1 Description
=============

selftest_seq runs the production self-test of alolna4. It takes six readings
in a fixed order. In each it sets a band state on EN, asks the tester for one
of the four band tones, and reads both detectors through the receiver's
12-bit auxiliary ADC with the tone off and then on, 32 conversions of each
pin a level, so that the pins' own noise averages down. The first four readings
take each band in its own state and judge the ratio of the two detector
changes against that band's window. The last two read the 2.3 GHz state at
the 2.5 GHz tone and the 2.5 GHz state at the 2.3 GHz tone, and a pair check
on the four output changes of those two states tells a stuck S2 switch from
a good part. The sequencer drives EN and TEST only while busy, and passes the
control register's values through otherwise.

The block is a synthesizable SystemVerilog module (rtl/selftest_seq.sv) with
one 20 MHz clock and an asynchronous active-low reset. The detector changes
and the window and pair arithmetic sit in one serial judge, selftest_judge
(rtl/selftest_judge.sv, section 6.1). Both include rtl/selftest_windows.svh, which
tools/selftest_windows.py generates from the transistor runs (section 7).
Every output is a flop that the reset clears, and rf_ack and adc_valid each
pass a two-flop synchronizer before the state machine sees them.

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
     - To the amplifier. The state of the reading and 1 while busy, else
       reg_en and reg_test one clock later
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
     - Tone of the reading, 0 to 3 for 2.3, 2.5, 3.5 and 5.8 GHz. Valid
       before rf_req rises and held until rf_ack has fallen. It need not
       match en.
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
     - A wait ran out in some reading

3 Readings
==========

The readings are taken in the order of the table below, which also gives the
state on EN, the tone on band[1:0], the check that judges each reading and
the band_fail bits that a failed check or an expired wait sets.

.. list-table::
   :header-rows: 1

   * - Reading
     - EN2 EN1 EN0
     - band[1:0]
     - Tone
     - Check
     - band_fail bits
   * - 1
     - 1 1 1
     - 0
     - 2.3 GHz
     - Window of the 2.3 GHz band
     - 0
   * - 2
     - 0 1 1
     - 1
     - 2.5 GHz
     - Window of the 2.5 GHz band
     - 1
   * - 3
     - 0 0 1
     - 2
     - 3.5 GHz
     - Window of the 3.5 GHz band
     - 2
   * - 4
     - 0 0 0
     - 3
     - 5.8 GHz
     - Window of the 5.8 GHz band
     - 3
   * - 5
     - 1 1 1
     - 1
     - 2.5 GHz
     - Both changes at least FLOOR
     - 0 and 1
   * - 6
     - 0 1 1
     - 0
     - 2.3 GHz
     - Both changes at least FLOOR
     - 0 and 1

The four own-band readings come first, in the order of the four-band
sequence that came before this one, so a tester log lists each band's own
result in the same place. The two cross readings follow, and the pair check
on the output changes of readings 1, 2, 5 and 6 closes the sequence.

4 Sequence and Timing
=====================

A rising edge of start clears done, pass, band_fail and timeout, raises busy
and starts the first reading. Each reading runs the steps below.

1. EN is set for the reading's state and TEST is raised.
2. The sequencer waits SETTLE clocks.
3. 32 input and 32 output codes are taken in turn with the tone off.
4. rf_req is raised, and the sequencer waits for rf_ack.
5. The sequencer waits SETTLE clocks again.
6. 32 input and 32 output codes are taken in turn with the tone on.
7. rf_req is dropped, and the sequencer waits for rf_ack to fall.
8. The reading is judged (sections 6 and 7).

Judging an own-band reading takes 27 clocks (1.35 us) after rf_ack has
fallen, and a cross reading 1 clock. The pair check follows the sixth
reading and takes 50 clocks (2.5 us). busy then falls, done rises and pass
is set when band_fail is 0000. EN and TEST return to reg_en and reg_test on
the same edge. EN, TEST and band hold the reading's values while it is
judged.

Each code is taken with a four-phase handshake. adc_sel is set first, and
adc_req rises one clock later, but only once adc_valid has been seen low.
adc_req then stays high until adc_valid rises, the code is taken on that
edge, and adc_req falls. A held adc_valid therefore can't be taken as a
second code. adc_sel never changes while adc_req or adc_valid is high.

Every wait is bounded. A wait that runs out sets the reading's band_fail
bits and timeout, and the sequencer goes on as follows.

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

Because a reading only moves on after rf_ack has fallen or its own bound has
run out, the tester can't stay one reading behind.

Note that codes are requested at least 9 clocks (450 ns) after EN or TEST
changes and at least 11 clocks after an edge of rf_ack, because of the
synchronizer. With the testbench's models (6-clock conversions, tester
answers of 0.9 to 3.1 us, tone released 0.7 us after rf_req falls), a
conversion takes 13 clocks, a level 42 us and a passing sequence 567 us.

5 Parameters and Constants
==========================

The module's parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Reason
   * - SETTLE
     - 8 clocks (400 ns)
     - Covers 9 loaded DET time constants and the detector start
   * - ADC_WAIT
     - 64 clocks (3.2 us)
     - Bound on each phase of the ADC handshake
   * - RF_WAIT
     - 65535 clocks (3.3 ms)
     - Bound on each edge of rf_ack, for the tester's source to switch
   * - AVERAGE_LOG2
     - 5 (32 conversions)
     - Conversions of each pin a level, against the pins' own noise
       (section 6.2)

The loaded DET time constant is 8.9 ns at slow_cold with the 1 pF pin load
(detector bench), so 9 time constants are 80 ns. The detector also needs
time after TEST rises before its tone-off level holds, because its drain
falls 0.5 V at turn-on. That start takes about 160 ns (18 time constants)
at typical, and longer at slow_cold after TEST has been low for a long
time. The detector benches start with TEST high in the operating point and
so leave the start out, and no bench of the project measures it at
slow_cold. SETTLE is sized to cover the start at typical and the settling.

The constants of rtl/selftest_windows.svh are listed below. They are
generated, and their values stand in section 7.

.. list-table::
   :header-rows: 1

   * - Constant
     - Meaning
   * - FLOOR
     - Least input change of a reading, 8 codes. The generator stops when a
       run gives less than twice FLOOR at the self-test tone.
   * - WINDOW_SCALE
     - Denominator of the window multiples, 1024
   * - LOWER_2G3 to LOWER_5G8
     - Lower window multiple of each band, rounded up
   * - UPPER_2G3 to UPPER_5G8
     - Upper window multiple of each band, rounded down
   * - PAIR_SCALE, PAIR_GUARD
     - Pair guard as PAIR_GUARD/PAIR_SCALE, rounded to the nearest step

6 Checks
========

Each change is the sum of a pin's 32 tone-off codes less the sum of its 32
tone-on codes, over 32 and rounded to the nearest code, and is held at 0
when negative, because a detector level falls with the tone on. With din and dout
the input and output changes of a reading in codes, band b's own reading
passes when all of the following hold. The products are exact (section
6.1).

* din >= FLOOR
* dout x WINDOW_SCALE >= din x LOWER_b
* dout x WINDOW_SCALE <= din x UPPER_b

A cross reading passes when both din and dout are at least FLOOR. The pair
check thus never rests on an empty output change, and a dead input detector
fails the part although the pair check does not read it. A cross reading
has no window, because a state read away from its own band has no gain
limit.

With out_a, out_b, out_c and out_d the output changes of the 2.3 GHz state
at 2.3 and 2.5 GHz and of the 2.5 GHz state at 2.3 and 2.5 GHz, the pair
separation in dB of reading is

D = 10 log10[(out_a x out_d) / (out_b x out_c)].

out_a and out_c are read at one tone, and out_d and out_b at the other, so
the tester's source power and the output detector's conversion ratio at each
tone cancel in D. In small signal an output change is proportional to
abs(S21)^2 times the source power, so D is the separation in S21,
[S21(111, 2.3) - S21(111, 2.5)] - [S21(011, 2.3) - S21(011, 2.5)]. The input
changes are left out, because the input match moves with the tank state
through the cascode. A separation in gain readings, dout/din, would carry
that shift, which took 0.71 dB off it at fast_cold on the fringe netlist
in the runs of section 7.2. The pair check passes when

out_a x out_d x PAIR_SCALE >= PAIR_GUARD x out_b x out_c,

which is D at least 10 log10(PAIR_GUARD/PAIR_SCALE) without a logarithm.
A stuck S2 switch puts the same state in both pairs, and D is then 0 dB
whatever the gain. A failed pair check sets band_fail bits 0 and 1 together,
because it can't tell which of the two states moved.

6.1 Arithmetic
--------------

selftest_judge holds one input and one output change. Each is the upper 12
bits of a 17-bit sum, whose lower 5 bits sit in the accumulator of the
passes below, which is idle while a reading is taken. The first tone-off
code of a level loads the sum with 16 added, so the change comes out
rounded, the next tone-off codes add to it, and the tone-on codes are taken
off it, the sum being held at 0 once it would go negative. Since the codes
only add and then only subtract, holding the sum at 0 on the way gives
the same result as holding the final difference. One 18-bit adder serves
both detectors in turn, and a 5-bit counter, the same one that counts the
bits of a pass, counts the conversions. While the sequencer waits for
rf_ack to fall at the end of a reading, the accumulator and the counter
are cleared, which also drops a level left half read by a time-out. After
a time-out a change may still hold part of a sum. Its band is failed by
then, and a judgement can only add failures, so no part passes on it.

selftest_judge forms every product with one serial shift-add unit: a signed
accumulator, one adder and a 5-bit bit counter. Each pass takes one bit of
its operands a clock, least significant bit first, adds a term to the
accumulator and halves it with an arithmetic shift. The bits that drop out
below the accumulator are final, so its sign at the end of a pass is the
sign of the whole sum of products, which is what each check compares with
0. The accumulator therefore needs only two bits above the largest factor,
14 bits with the constants of section 7, whose multiples are held to 12
bits for that reason. The passes are listed below, with
din and dout as in section 6 and ad and bc the pair products out_a x out_d
and out_b x out_c.

.. list-table::
   :header-rows: 1

   * - Pass
     - Clocks
     - Sum formed
     - Result
   * - Lower window
     - 12
     - dout x WINDOW_SCALE - din x LOWER_b
     - Fails when negative
   * - Upper window
     - 12
     - din x UPPER_b - dout x WINDOW_SCALE
     - Fails when negative
   * - Product ad
     - 12
     - out_a x out_d
     - Low half into slot d, high half into slot a
   * - Product bc
     - 12
     - out_b x out_c
     - Low half into the output change, high half into slot b
   * - Guard
     - 24
     - ad x PAIR_SCALE - bc x PAIR_GUARD
     - Fails when negative

With both bits of a window or guard pass set, the term is the difference of
its two constants, so every term of those passes is one of four constants
and a single adder serves. out_a, out_d and out_b are copied into three
12-bit slots as their readings are judged. out_c is the output change of
the last reading and stays where it was formed. The two products are formed
in place. The multiplier, out_d or out_c, shifts right as its bits are used
and takes the product's low bits at the top, and the high half is loaded
into the multiplicand's slot at the end, so the registers that hold the four
output changes also hold ad and bc. The guard pass shifts both 24-bit
products out.
Every comparison therefore gives exactly the result of a compare at full
width, for every code. A request from the sequencer is held until the judge
answers and is then dropped, as in the ADC handshake.

6.2 Noise of a Reading
----------------------

Each DET pin carries its own noise, 0.81 to 1.08 mV rms from 100 kHz to
20 GHz over the corners on both bounds (3.1 to 3.7 codes), with a 1/f part
of about 0.2 mV from 1 kHz to 100 kHz (benches/det_noise.sp, an estimate
from ``.noise``). A conversion samples all of it. With one conversion a
level, a change carries 4.4 to 5.3 codes rms, and with 32 conversions of
each pin a level 0.92 to 1.08 codes, about half of it the 1/f part that
averaging can't remove (tools/change_noise.py on the spectra of those runs,
conversions 1.3 us apart on each pin). The least input change at the tone
is 21 codes and the least output change of a pair reading 18 codes, so
a change is read to about 5 %. The windows and the pair guard are set from
noiseless readings (section 7), and section 9.1 gives the rate at which the
noise fails good parts and passes stuck switches.

7 Windows, Pair Guard and Fault Coverage
========================================

7.1 Derivation
--------------

Each band's window is set from parts trimmed to just inside the gain limits,
not from the good part's own reading. A part with more gain compresses more
at the -25 dBm self-test tone, so its reading falls against its S21, and an
edge spread from good parts lets such a part through.

benches/limit_parts.py trims a copy of the amplifier on one knob, in four
stages. Below trim 0 the knob sets Lt's Q to 10^(1 + trim), so trim 0 is the
product. From trim 0 to 1, at a Q of 10, Lt moves linearly from its own
inductance to (f_peak/f_band)^2 times it, which puts the tank peak at the
band centre. f_peak comes from one run of benches/tank.sp on the product at
the same band, corner and netlist. From trim 1 to 3 Lt's Q rises to
10^trim at that inductance. From trim 3 to 4 the switches that are on in
the band widen linearly up to four times their own width, with their
junctions, in a copy of the netlist. The knob runs from -1.5 to 4, and Lt's
changes reach the benches through the parameters lt_scale and qt of
lna_top.

Each stage is needed somewhere. A tank a few percent off its band centre
caps the impedance there near omega Lt/(2 delta) whatever the Q, which
matters at fast_cold and on the kit-ng netlist, where the tank sits high.
With a lossless Lt the on-resistance of the switches is the main loss of
the tank in the states that have them on.

A scan of 14 trims from -1.5 to 4, at every corner and band on both
extracted netlists, checked the knob on commit 353d854. It was a command
bench around the search's own sparam runs, run with signoff sim and not
kept in the project. S21 at the greatest trim was at least 20.64 dB (5.8 GHz
at slow_hot on the fringe netlist, where no switch is on), and at the least
trim at most -5.25 dB (5.8 GHz at fast_cold on the kit-ng netlist). S21
rose along the knob except in the centring stage where the tank sits below
its band centre. There it fell by up to 0.19 dB, at 11.3 to 15.8 dB of S21.
Those falls lie outside every search range, and the search fails on any
fall that spans one.

A bisection on the trim, with a bound of 24 sparam runs, finds four parts in
each band, at each corner and on each netlist, with S21 from
benches/sparam.sp at the band centre in these ranges:

.. list-table::
   :header-rows: 1

   * - Part
     - S21
     - Use
   * - inside_upper
     - 19.8 to 20.0 dB
     - sets the upper edge
   * - raised
     - 20.0 to 20.5 dB
     - must fail
   * - inside_lower
     - 8.0 to 8.2 dB
     - sets the lower edge
   * - lowered
     - 7.5 to 8.0 dB
     - must fail

Each part is read by benches/detector.sp at -25 dBm. The upper edge of a
band lies below the least raw reading 10 log10(dout/din) of its inside_upper
parts over the corners and both netlists (fringe and kit-ng), and the lower
edge above the greatest raw reading of its inside_lower parts. Each edge is
moved by the greatest shift of the detector's gain error (reading less pin
ratio, the figure of the row detector_gain_mismatch) of a mismatch sample
from the nominal run, on the reject side, and rounded to the reject side as
a multiple of 1/1024. An upper multiple is held to 4095, which keeps the
accumulator at 14 bits and only moves that edge to the reject side. The
DET pins' own noise is not in the edges (section 6.2). The mismatch comes from 10 fixed-seed samples of the
detector deck at typical, 2.3 and 5.8 GHz and -40 dBm. The amplifier's own
mismatch moves S21 and the pin ratio together, so it does not enter. A part at or beyond
the S21 of the worst limit part therefore fails at every corner, and a part
between that S21 and the limit may fail as well. That loss is the price of
the rule. A good part fails too wherever its reading lies beyond the worst
limit part's reading on the other bound or at another corner, which section
7.2 lists.

The guard of a band is the least distance of a good part's reading inside
its window, over the corners and both netlists. The S21 range sure to pass
is found by a straight line through the good part's and the limit part's
(S21, raw) at each corner and netlist. The row window_reject_margin repeats
the raised and lowered parts in CI on the netlist under judgement and holds
their distance outside the window at 0 dB or more.

The pair guard lies halfway in dB between the least separation of a good
part and the greatest separation of a stuck S2, over the corners and both
netlists, each taken from the testbench codes (section 9) with one code of
error on each of the four output changes.

7.2 Figures
-----------

The tables of this section are generated by ``make selftest-runs``, which
runs the states and detector benches and the limit parts on both netlists
through tools/selftest_runs.py into tb/selftest_readings.csv, and then
tools/selftest_windows.py. ``make selftest-windows`` runs the second step
alone on the recorded table. The record below is ``make selftest-runs
RUNS_JOBS=8`` on commit b0f9170, on every block's extraction on both fringe
bounds at the four corners. It took 41 minutes on eight cores.

Every raised and lowered part fails its own band at every corner on both
netlists, by at least the reject margin below, and every good part reads
inside its window. The least guard is 0.463 dB (2.3 GHz), against a
mismatch shift of 0.190 dB, so each good part keeps at least 0.27 dB after
its own detector's shift as well. The reading's offset from S21 still
differs between the bounds by up to 3.0 dB at 2.3 GHz, through the input
pin term 20 log10 abs(1 + S11), and the windows hold it because the two
lowest tanks sit about 2 % above the midpoint of the bounds, which narrows
the good parts' spread of S21 (alolna4 Design Notes, section 18). The
earlier record on commit 17fb3ed failed good parts in the 2.3, 2.5 and
5.8 GHz bands, and the one on commit 9c2a135 in the 2.3 and 2.5 GHz bands.

The mismatch shift is the greatest change of the detector's gain error
between the nominal run and each of ten fixed-seed samples at -40 dBm, in
the 2.3 and 5.8 GHz bands, the detector's own error and not the raw
reading's, which carries the amplifier's mismatch as well. It was 0.271 dB
in the record of commit 9c2a135 and is 0.190 dB in this one, the same seeds
on a different match. A scratch run of the same samples at the -25 dBm
tone, on the circuit of commit 9c2a135, gave the same spread as at -40 dBm
(sigma 0.147 and 0.142 dB).

.. include:: selftest_windows.rst

8 States Bench
==============

benches/states.sp reads each of the eight EN codes at each of the four
tones with the ``sp`` analysis, with every inductor at a Q of 10 at the
analysis frequency (track=1). It prints s21_db, match_db (20 log10 abs(1 +
S11)) and pins_db (s21_db less match_db) as s21_db_c7_t2g3 for code 111 at
2.3 GHz and so on, the supply as supply_v, and pair_separation_db, which is
D of section 6 in small-signal S21. It also writes pair_separation_db to
pair.txt in the run folder. The post script benches/pair_post.py reads
PAIR_GUARD and PAIR_SCALE from rtl/selftest_windows.svh and prints the guard
in dB as pair_guard_db, and pair_separation_db less the guard as
pair_margin_db. It fails when the include, either constant or pair.txt is
missing or garbled. tools/selftest.toml holds the deck and its post script
as the bench states, the detector deck as selftest_detector, under a name
that no row uses, and the limit parts of section 7.1 as selftest_parts. The
kit-ng runs take the same benches with the kit-ng core and buffer (-D core
and -D buffer).

The pair separation of each corner and netlist is listed against the guard
in the generated tables of section 7.2. In that record the least
separation of a good part is 1.398 dB (kit-ng netlist, fast_cold), where
the 2.3 GHz tank lies 7.3 % high and so closest to the 2.5 GHz tone. The
guard is 0.983 dB (PAIR_GUARD 1284), and one code of error on each output
change leaves 0.236 dB on either side. The pair_margin row repeats the
check in CI on the netlist under judgement.

A stuck switch replaces its bit of the commanded code. The table below gives
the state that each stuck switch leaves in each reading. A reading whose
state differs from the commanded one is read in a wrong state.

.. list-table::
   :header-rows: 1

   * - Fault
     - Reading 1 (111)
     - Reading 2 (011)
     - Reading 3 (001)
     - Reading 4 (000)
     - Reading 5 (111)
     - Reading 6 (011)
   * - S0 stuck off
     - 110
     - 010
     - 000
     - 000
     - 110
     - 010
   * - S0 stuck on
     - 111
     - 011
     - 001
     - 001
     - 111
     - 011
   * - S1 stuck off
     - 101
     - 001
     - 001
     - 000
     - 101
     - 001
   * - S1 stuck on
     - 111
     - 011
     - 011
     - 010
     - 111
     - 011
   * - S2 stuck off
     - 011
     - 011
     - 001
     - 000
     - 011
     - 011
   * - S2 stuck on
     - 111
     - 111
     - 101
     - 100
     - 111
     - 111

9 Verification
==============

tb/selftest_tb.sv tests the sequencer with its default parameters around
behavioural models of the amplifier and detectors, the ADC and the tester. The
ADC codes of each reading come from tb/selftest_cases.svh, which
tools/selftest_windows.py generates from the recorded runs. For each corner
and netlist it holds the good part, each of the six stuck switches, and the
raised and the lowered part of each band, which take their own readings in
their band. A state read at a tone
takes the good band's two changes at that tone and corner. Its output change
is moved by its small-signal S21 against that of the good band's state, and
its input change by its match term, 20 log10 abs(1 + S11), in the same way.
Its gain reading is then its pins ratio shifted by the good band's detector
offset (raw_db less pins_db at -25 dBm). Both tone-off levels are the mean of
the four band runs. The file also holds band-edge cases one code inside and
outside each band's lower and upper limit, in both orders, and pair cases one
code on each side of the guard, with changes of up to 3900 codes. Each case
carries the band_fail of the generator's own judgement of its codes.

Each DET pin settles to its level with a time constant of 8.9 ns. The model
starts the pin 160 ns after TEST rises, which is the start at typical. At
slow_cold, after TEST has been low for a long time, a real pin starts
later. With TEST low or IBIAS open the pin is not driven and holds its
level whatever the tone does. A state and tone that a case lists no
reading for leaves the pins at their tone-off levels. The ADC converts with
one code of VDD/4096 and answers with a four-phase adc_valid. The tester
reads band as rf_req rises and answers after a delay.

Every case checks the result (band_fail, pass and timeout), that done and
pass hold, the number of rf_req and unanswered adc_req, the state and tone of
each reading in order, that band is valid before rf_req rises and steady
until rf_ack falls, the ownership of EN and TEST, the ADC handshake and
select, at least 400 ns of settling before every code, the order of the
codes of a reading (input and output in turn, 32 of each with the tone off
and then on), and that the tone is only on for a listed state and tone. A stuck switch must fail the part, and the 3.5 and 5.8 GHz bands must
pass where their own state is right, unless the good part of the same
corner and netlist fails them as well. A raised or lowered part must fail
the part. A good part that fails, a stuck switch that leaves a band read in
a wrong state unflagged, and a limit part that does not fail its own band
or fails a band that its good part passes (beyond the other pair band) are
counted and listed as misses, since the sequencer then does as its checks
say. The other cases and their expected results are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - band_fail
     - timeout
   * - IBIAS open, TEST dead, no tone
     - 1111
     - 0
   * - Dead 3.5 GHz branch
     - 0100
     - 0
   * - Input change of 8, 7, 7 and 8 codes in the own readings, with the
       2.3 and 2.5 GHz outputs one code under the top of their windows
     - 0110
     - 0
   * - Cross reading with 7 codes in, or 7 codes out
     - 0011
     - 0
   * - Output level rising with the tone in the 2.5 GHz band, which also
       fails the pair check
     - 0011
     - 0
   * - adc_valid held 20 clocks, alone and with a dead 2.5 GHz branch
     - 0000, 0011
     - 0
   * - adc_valid stuck high from the last tone-off code of the second
       reading
     - 1111
     - 1
   * - adc_valid late (50 clocks)
     - 0000
     - 0
   * - adc_valid missing for the first tone-on code of the 5.8 GHz reading
     - 1000
     - 1
   * - rf_ack late (2.5 ms at the 2.5 GHz tone)
     - 0000
     - 0
   * - rf_ack missing at the 3.5 GHz tone
     - 0100
     - 1
   * - rf_ack stuck high after the last request
     - 0011
     - 1
   * - start while busy, EN and TEST passed through before and after
     - 0000
     - 0
   * - Reset in the 3.5 GHz reading, then a new sequence
     - 0000
     - 0

tb/selftest_reset_tb.sv holds rst_n low from time 0 with every other input
unknown, releases it, leaves the ADC and tester inputs unknown while idle and
then runs a sequence with no answers. It counts the outputs that were ever
unknown at a falling clock edge after the first rising one.

tb/selftest_judge_tb.sv drives selftest_judge alone and compares each
result with the same check computed on 64-bit integers in the testbench.
Every change is given as 32 tone-off and 32 tone-on codes of each pin, in
the order of a reading and each pair at a fresh random level, and half of
the zero changes have tone-on codes at or above the tone-off codes. A
change that differs from the one intended counts as a failure too, and so
does level_last high on any output code but the last of a level. With a
fixed seed it takes, in each band, every pair of the codes 0, 1, 2,
FLOOR - 1, FLOOR, FLOOR + 1, 2047, 2048, 4093, 4094 and 4095, and for each
of those input changes and 400 random ones the output changes on both
window edges and one code either side, plus 400 random pairs of changes.
The pair check takes the same corner codes, fourth changes on the guard
and one code either side, 400 random sets of four changes, and 400 window
and pair judgements in turn. 400 readings of random codes, with sums that
leave a remainder and changes that go negative, check the rounding and
the hold at 0 against the same sums in 64-bit integers. It prints the count of results that differ as
judge_failures, which the row selftest_judge of signoff/alolna4.toml holds
at 0.

On the cases generated from the runs of section 7.2, ``make selftest``
(tb/run_selftest.sh, Icarus 13) on commit 6f31043 printed failures = 0 over
4119 checks, unknown_outputs = 0, and judge_failures = 0 over 12348 window
and 2572 pair judgements and 400 rounded changes, in under a minute. Its
misses line counted 4, the stuck-switch cases with S2 stuck on at fringe
typical and fast_cold and at kit-ng typical and fast_cold, which fail the
part but leave the 3.5 GHz band unflagged. The same script is the selftest
bench of signoff/alolna4.toml. Synthesis with ``yosys -p "read_slang -I rtl
rtl/selftest_seq.sv rtl/selftest_judge.sv; synth -top selftest_seq; stat"``
(Yosys 0.69) on the same commit gave 1135 generic cells, 127 of them
flops, and no latch.

tests/faults/reversed_band_fail.patch is a planted fault that reverses the
band_fail bits of the own readings. Applied to a copy of the project, it
makes the testbench print failures above 0.

9.1 Readings with the Pins' Noise
---------------------------------

tb/selftest_noise_tb.sv runs the sequencer on the same case codes, with
every conversion sampling the pin's level plus its own noise. It takes the
steps, the detector settling and the ADC's quantization from
tb/selftest_models.svh, which tb/selftest_tb.sv includes as well. The noise of
each pin is a sum of first-order processes fitted to its density from
benches/det_noise.sp at the same corner and netlist, each advanced exactly
over the time since the last conversion, so the conversions carry the pin's
rms and its correlation in time, 1/f noise included. The two pins are drawn
apart, although part of their 1/f noise comes from the shared vbd line, so
the model leaves out a correlation that would cancel in the window ratio.
The good part runs 200 sequences and each stuck switch 100, with a fixed
seed for each corner and netlist. benches/selftest_noise.py runs the
``.noise`` deck and then the testbench at each corner, and is the
selftest_noise bench of both amplifier configurations, whose rows
selftest_noise_good_fails and selftest_noise_stuck_passes hold both counts
at 0. The counts of ``signoff sim`` of that bench at the four corners on
both configurations, on commit 6f31043, are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fringe, good parts failed
     - Fringe, stuck passed
     - Kit-ng, good parts failed
     - Kit-ng, stuck passed
   * - typical
     - 0 of 200
     - 0 of 600
     - 0 of 200
     - 0 of 600
   * - slow_cold
     - 0 of 200
     - 0 of 600
     - 0 of 200
     - 0 of 600
   * - slow_hot
     - 1 of 200 (2.3 GHz)
     - 0 of 600
     - 0 of 200
     - 0 of 600
   * - fast_cold
     - 0 of 200
     - 0 of 600
     - 0 of 200
     - 0 of 600

The good part's failure at fringe slow_hot keeps selftest_noise_good_fails
in signoff/pending. With +sequences_limit=50 the testbench also reads each
band's raised and lowered parts, which lie just beyond 20 and 8 dB. Run so
in Icarus at every corner and netlist (seeds 9101 to 9108, with the noise
components of the runs of ``make change-noise``), 11 of those 3200
sequences passed a part that must fail: the lowered part of the 2.3 GHz
band at kit-ng slow_hot in 4 of 50, of the 2.5 GHz band at kit-ng typical
in 3, of the 3.5 GHz band at fringe slow_hot in 3, and of the 5.8 GHz band
at fringe fast_cold in 1. The windows leave the noise out (section 7.1),
which signoff/pending lists as well.

10 Implementation
=================

flow/run.sh takes the sequencer through the stock OpenROAD flow for
ihp-sg13g2 with the settings of flow/config.mk and the constraints of
flow/selftest_seq.sdc: a 20 MHz clock with 0.25 ns of uncertainty, port
budgets of 20 % of the period, and a derate of 5 % (0.95 early, 1.05 late).
The flow repairs at both library corners (slow: 1.08 V, 125 C; fast: 1.32 V,
-40 C) with a hold margin of 0.1 ns. The script then loads the routed design
with its extracted parasitics, one corner at a time, and prints the worst
setup and hold slack over both corners and the detailed router's violation
count (flow/figures.py).

Synthesis maps for area (ABC_AREA), since the 50 ns clock leaves ample
slack. The clock tree is built from buf_2 and buf_4 (CTS_BUF_LIST), which
drive the 20 MHz clock well inside its budget at half the area of the
buf_8 and buf_16 that the tree picks by default. flow/figures.py also reads
the final report's cell classes and prints the standard-cell area and count
with fill and tap cells aside (flow_area_um2, flow_cells), the flops and
multi-input gates among them, and the total of the flow's own elapsed table
(flow_seconds).

The run below is ``FLOW_CORES=2 sh flow/run.sh`` on commit 6f31043, with
the RTL and the generated constants of that commit. The flow's elapsed
table totalled 194 s on a machine running other jobs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Worst setup slack, slow and fast
     - 36.11 ns
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.090 ns
     - at least 0
   * - Detailed-route violations
     - 0
     - 0
   * - Standard-cell area, fill aside
     - 19753 um2
     - at most 20000 um2
   * - Standard cells, fill aside
     - 1534 (127 flops, 923 multi-input gates)
     -

Reading each level as 32 conversions adds the wider sum adder, the hold at
0 and the routing of the fraction bits into the accumulator, about
700 um2 against the run on commit b692d89 below, and no flop. That area
holds the averaging at 32 conversions (alolna4 Design Notes, section
19.4).

The area of the run on commit b692d89, one conversion a level, was made up
as below.

.. list-table::
   :header-rows: 1

   * - Cell class
     - Cells
     - Area
   * - Flops
     - 128
     - 6271 um2
   * - Multi-input gates
     - 873
     - 7575 um2
   * - Inverters
     - 132
     - 742 um2
   * - Timing repair buffers
     - 289
     - 3876 um2
   * - Clock buffers
     - 41
     - 595 um2

Most flops fail hold at the fast corner before repair. The SDC's 0.25 ns
clock uncertainty applies to hold as well, and it is longer than a flop's
clock-to-output delay and one gate, which is the whole path of a
synchronizer stage and of a flop that holds its value through a
multiplexer. Each such flop takes one or more delay cells, and 196
sg13g2_dlygate4sd3_1 were inserted after the clock tree in this run. The
other 93 repair buffers are buf_1 at the ports and on nets above the kit's
fanout limit of 8. A flop saved therefore also saves its delay cells.

The attempts on the way to this figure are listed below, each a run of
``FLOW_CORES=2 sh flow/run.sh`` on the commit given. The first row is the
serial judge with its four change registers, and the second is the same
RTL with HOLD_SLACK_MARGIN lowered from 0.1 to 0.02 ns in flow/config.mk.
From the third row on, the changes are held in place in the judge (section
6.1), which removes 36 flops and one subtractor. The fourth row returns the
margin to 0.1 ns and the fifth adds the clock buffers above. Setup and
hold are the worst of both corners.

.. list-table::
   :header-rows: 1

   * - Commit and setting
     - Area
     - Cells
     - Flops
     - Repair buffers
     - Setup
     - Hold
     - Violations
     - Flow time
   * - ce0a16f
     - 23433 um2
     - 1702
     - 164
     - 345
     - 35.08 ns
     - 0.087 ns
     - 0
     - 147 s
   * - 9b6e779, margin 0.02 ns
     - 22470 um2
     - 1643
     - 164
     - 286
     - 36.09 ns
     - 0.017 ns
     - 0
     - 172 s
   * - ed8e4fd, margin 0.02 ns
     - 18429 um2
     - 1391
     - 128
     - 217
     - 36.59 ns
     - 0.018 ns
     - 0
     - 164 s
   * - ed8e4fd
     - 19605 um2
     - 1463
     - 128
     - 289
     - 35.97 ns
     - 0.079 ns
     - 0
     - 162 s
   * - 752b0c9, CTS_BUF_LIST
     - 19059 um2
     - 1463
     - 128
     - 289
     - 36.09 ns
     - 0.092 ns
     - 0
     - 140 s

The 0.02 ns margin saves about 1200 um2 but leaves under 0.02 ns of routed
hold slack, so the 0.1 ns margin is kept. Commit 752b0c9 changes only
comments of the RTL of ed8e4fd, and b692d89 commits the clock buffer
setting on it. The run on b692d89 repeats the last attempt's figures
exactly. With the windows of section 7.2 the flow (``FLOW_CORES=3 sh
flow/run.sh`` on commit 45f198f) gave 18817 um2 of standard cells, 1448
cells (127 flops, 844 multi-input gates), setup slack 36.51 ns, hold slack
0.098 ns and no route violation in 124 s.

The one-clock judge that came before, with two 12 by 12 multipliers and
wide constant products, took 69795 um2 of cells in this flow (FLOW_CORES=3,
9 min 5 s).

11 Co-Simulation
================

``make cosim`` compiles selftest_seq with tb/cosim_top.sv in Icarus and runs
it inside ngspice through d_cosim (benches/cosim.sp, tools/cosim.toml). The
sequencer drives EN and TEST of the transistor-level amplifier through 1 kohm
with 100 ps edges, at typical. tb/cosim_top.sv also holds the tester's
handshake, which switches the CW source of the tone shown on band[1:0] at
-25 dBm 50 ns after rf_req, and the ADC's handshake, which takes the code two
clocks after adc_req. ngspice quantizes the selected DET pin, loaded with
1 pF, to 12 bits of VDD/4096. The inductors keep a Q of 10 at 3.5 GHz for
the whole run, so the 2.3 GHz state sees more gain and the 5.8 GHz state
less than in the sign-off benches.

The run of ``make cosim`` on commit dea9ea4 (28 us of transient, extracted
core and buffer with the whole fringe, the serial judge, and the windows of
the record of commit 57cc0a3, which the limit-part windows of section 7.2
later replaced) ended with done and pass high, band_fail 0000 and no
timeout at 23.8 us, in 28.6 minutes on one core. The sequencer read input
changes of 45, 56, 58 and 51 codes and output changes of 121, 112, 80 and
46 codes in the four own readings, raw ratios of +4.30, +3.01, +1.40 and
-0.45 dB, and 50 and 56 codes (111 at 2.5 GHz) and 44 and 89 codes (011
at 2.3 GHz) in the two cross readings, a pair separation of 4.34 dB. With
the windows of section 7.2 (record of commit b0f9170) the same codes pass
in every band (raw windows -2.00 to +4.98, -3.35 to +4.59, -5.33 to +4.47
and -3.88 to +6.05 dB) and the pair clears the 0.983 dB guard. That
judgement is worked from the printed codes and was not run, and the cosim
itself was not run again on the circuit of that commit. The sequencer now
reads 32 conversions of each pin a level, so a sequence needs about 370 us
of transient (benches/cosim.sp runs 450 us), and ``make cosim`` has not
been run on it.