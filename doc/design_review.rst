=============================
alolna4 Design Review Table
=============================

1 Findings on the Plan
======================

The plan was broken by hand calculation before any circuit was drawn, and
again by a second reading of the plan and the specification. Each finding
below names its failing case, its severity, the fix taken and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - Typical, 5.8 GHz: S21 near 25 dB with Lt at Q 10 and no load resistor,
       above the 20 dB limit, and higher again at fast_cold.
     - Serious
     - rppd load of about 380 ohm across the tank. S21 is 13.3 to 16.4 dB at
       typical and at most 16.96 dB at fast_cold (schematic, CI run on
       commit cad4af5).
     - Rows gain, function and noise_figure at every corner, fast_cold and
       slow_hot included.
   * - DR-2
     - A 10-bit ADC cannot resolve the 0.2 to 1.2 mV input detector change at
       -40 dBm.
     - Serious
     - Self-test tone at -30 dBm, output tap 10 dB lower, 12-bit ADC over
       0 to VDD, 8-code floor on the input change. The tone later went to
       -25 dBm (finding R2-3).
     - detector_gain row with the unequal taps; rows selftest_input_change
       and selftest_bench.
   * - DR-3
     - IBIAS open, TEST dead or no tone gives zero changes, and a
       window test on zero passes every band.
     - Serious
     - Changes held at zero when negative, 8-code floor, full-width products.
     - Row selftest_bench, cases IBIAS open, TEST dead, no tone and the
       code floor.
   * - DR-4
     - Tone-off codes taken with the tone on, or before the detector settles,
       and unbounded waits.
     - Serious
     - Seven-step sequence, settling count of at least 9 detector time
       constants, bounded waits with timeout.
     - Row selftest_bench (settling and code order checks, waits late,
       stuck and missing) and make cosim, which passed at typical.
   * - DR-5
     - Series loss resistor of the inductor model drops 58 mV of DC on Lt
       and moves M1 away from its replica.
     - Minor
     - ind_q10 places the loss across L, so it drops no DC.
     - power and headroom benches in every band.
   * - DR-6
     - VCAS had two sources, and the follower sink had no headroom budget at
       slow_cold, 1.08 V, 5.8 GHz.
     - Minor
     - VCAS is VDD through rhigh in lna_bias, decoupled; headroom row on M1,
       M2 and the sink.
     - Project row headroom at slow_cold, 5.8 GHz state.
   * - DR-7
     - A tap change of 0.013 in the reflection coefficient moves S11 of
       -20 dB by 1.2 dB, so a budget in dB misleads.
     - Minor
     - Budget of at most 0.015 change in the input reflection coefficient.
     - make taps: sparam with and without the taps. The worst change was
       0.0115, in the 5.8 GHz state at typical (schematic, commit 4039816),
       and 0.0109 in the 3.5 and 5.8 GHz states with the extracted core and
       the 8 um input tap (circuit of commit 4029618). After the retune on
       the whole gate fringe it is 0.0102, in the 5.8 GHz state (extracted
       core and buffer, make taps on commit 09e13f5 with tools/taps.py
       taking the built buffer too).
   * - DR-8
     - After done the sequencer still drives the band enables.
     - Minor
     - The sequencer owns EN and TEST only while busy.
     - Row selftest_bench, EN and TEST passed through before start and
       after done.
   * - DR-9
     - The power deck has no band and fails to parse.
     - Minor
     - Every deck defines band_ghz = 3.5 as its default.
     - supply_power row.
   * - DR-10
     - Fixed tank capacitance over its 150 fF budget with M2 as wide as M1.
     - Minor
     - Metal5 bottom plates face the switches. M2 was first half of M1, and
       is now as wide as M1 so that M1 stays saturated at slow_cold (design
       notes, section 1.4). The device and wire capacitance came out below
       the budget, so a smaller fixed capacitor keeps the tank centres.
     - tank_centre row at every corner.
   * - DR-11
     - DET pins follow VDD one to one, so tester supply drift reads as
       signal.
     - Minor
     - The tester reads each DET pin against the part's own VDD pin. The
       detector post script takes every reading against v(vdd).
     - No bench change, since bench supplies are quiet.

2 Second Reading of the Plan
============================

A second reading of the plan and the specification found six more cases.
Each was checked by the shortest run that could show it, where a part exists
to run. The table below gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2-1
     - Each detector reading is proportional to its own bias current, so a
       few mV of Vth difference between the two detectors moves the gain
       reading, and no run drew mismatch.
     - Serious
     - Held for the plan. The detector bench now runs with 10 fixed-seed
       mismatch samples. The detectors run from a replica bias with 24
       kohm gate feeds and a 2.4 um2 device. Over 10 samples at typical in
       the 2.3 and 5.8 GHz bands the gain error stayed within -0.13 to
       0.15 dB (schematic, CI run on commit cad4af5).
     - Project row detector_gain_mismatch at 2.3 and 5.8 GHz.
   * - R2-2
     - ind_q10 with a fixed loss resistor has a Q of 10 fq/f, so the
       inductors damp the ports far above the band and flatter K.
     - Minor
     - Held for the plan. ind_q10 takes track=1, which makes the loss follow
       the analysis frequency, and the stability bench uses it. At typical,
       K_min in the 2.3 GHz state went from 83.3 (fixed loss) to 82.5
       (tracking loss), and the greatest abs(delta) in the 5.8 GHz state
       from 0.60 to 0.85, all within limits (schematic, stability bench,
       circuit of commit 4039816).
     - Rows stability_k and stability_delta.
   * - R2-3
     - An input reading at the 0.2 mV budget gives 6 to 8 codes at -30 dBm,
       below the self-test's 8-code floor.
     - Serious
     - Held for the plan. The reading is a project row of at least 0.2 mV
       at -40 dBm. The self-test tone went to -25 dBm, where the least
       input change over the corners was 8.94 mV and 6.87 mV at fast
       process, 85 C and 1.08 V, 21 codes at the 1.32 V code size
       (extracted core, circuit of commit c0c65c2).
     - Project rows detector_input_reading, selftest_input_change and
       selftest_input_change_ff_hot; the code_floor case of the sequencer
       testbench.
   * - R2-4
     - The tester can't tell which band's tone the sequencer asks for.
     - Serious
     - Held for the plan. selftest_seq steps the bands in a fixed order,
       shows the band on band[1:0] before rf_req rises and holds it until
       rf_ack has fallen, and sets band_fail bit n for the n-th band.
     - Row selftest_bench (band order, band output and bit order in every
       good-part case); the planted fault reversed_band_fail.
   * - R2-5
     - A held adc_valid stores the input code as the output code, and a dead
       amplifier passes.
     - Serious
     - Held for the plan. selftest_seq uses a four-phase handshake. A
       scratch copy whose request did not wait for adc_valid to fall let a
       dead 2.5 GHz branch pass under a held adc_valid, and the testbench
       caught it.
     - Row selftest_bench (cases adc_valid held, late, stuck and
       missing).
   * - R2-6
     - The settling count ignores the load on the DET pins.
     - Serious
     - Held for the plan. The DET load is 1 pF, and the loaded time
       constant is 8.9 ns at slow_cold. SETTLE is 8 clocks (400 ns), which
       covers 9 time constants and the 160 ns that the detector bench
       allows for start-up after TEST rises.
     - Row selftest_bench (settling check before every code); the
       co-simulation of make cosim.

3 Review of the First Cut
=========================

The first cut was read again as a whole, with its waveforms, its figures and
extra runs at crossings outside the four corners. The table below gives each
finding with its fix and the run that covers it. Figures marked CI come from
the clean-clone CI run on commit 0efa87f, with the core simulated from its
extraction (fingers merged) and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RV-1
     - fast_cold, 2.3 GHz, test mode: about 1.8 mV peak to peak of RF on the
       unloaded DET_IN pin against a reading of 0.3 to 0.7 mV, and a
       loaded pin (1 pF) would have settled with 120 ns through the
       detector's own output resistance.
     - Serious
     - Each pin is specified into 1 pF (pad, ESD and ADC input, datasheet
       pin table), which both detector benches now carry. A PMOS source
       follower, biased from the detector bias and off with TEST low, drives
       each pin behind a 100 kohm, 6 fF filter. The loaded time constant is
       at most 8.9 ns (slow_cold), and the reading windows start 18 time
       constants after TEST and 8 after the tone. Worst ripple 0.0037 of the
       least reading (fast_cold, 2.3 GHz), gain error -0.10 to +0.07 dB,
       and -0.17 to +0.19 dB over 10 mismatch samples (CI).
     - Project row detector_ripple at every corner and band; detector_gain,
       detector_gain_mismatch, detector_input_reading.
   * - RV-2
     - 5.8 GHz state: S11 of -7.21 dB at slow_hot on the schematic, with
       extraction still to add capacitance at the gate.
     - Serious
     - Match retuned on the extracted core: Lg 5 nH, Ld 5.5 nH, Ls 0.9 nH,
       Cb unchanged (design notes, sections 4.5 and 5). S11 in the 5.8 GHz
       state is at most -10.91 dB at the corners (slow_hot, CI) and
       -10.23 dB at the crossings (make crossings, commit c7f6ff3), and the
       worst of every band is -8.77 dB (fast_cold, 3.5 GHz, CI).
     - Row input_match and the project row input_match_5g8 (at most
       -8 dB); crossings in the design notes.
   * - RV-3
     - typical, 3.5 GHz: the IIP3 bench read at -25 dBm a tone, where the
       gain had fallen 0.9 dB, so the figure moved with the level.
     - Minor
     - Two runs at -35 and -30 dBm a tone. IIP3 is taken at the lower
       level and the IM3 slope between them is printed: 3.04 to 3.17, with
       IIP3 -10.26 to -9.14 dBm (CI).
     - Stretch rows iip3 and iip3_slope.
   * - RV-4
     - slow_hot, 2.3 GHz: tank centre at -5.1 % on the schematic, with
       extraction still to move it.
     - Minor
     - The extracted core put the 5.8 GHz state 13 % low, so Lt went to
       1.5 nH and the bank was rescaled. The bank is centred between
       Magic's per-finger netlist and the merged one (design notes, sections
       3.3 and 3.7). Tank -4.31 to +5.56 % (merged, CI), -5.55 to +4.34 %
       (Magic's netlist, CI), and -4.36 to +5.45 % over 10 mismatch samples
       at slow_hot and fast_cold at 1.08 V (CI).
     - Rows tank_centre, core_tank_centre and tank_centre_mismatch.
   * - RV-5
     - The cascode current moves from 7.0 to 8.85 mA over the corners,
       because the two drains of the PMOS reference mirror sit at different
       levels.
     - Minor
     - No fix, since every row holds. Recorded in the design notes
       (section 1.8).
     - Rows headroom (124.16 mV, slow_cold), supply_power (13.58 mW), gain
       and noise_figure at every corner (CI).

4 Review of the Signed-Off Design
=================================

The signed-off design (CI run on commit 7705a0e) was read again with its
netlists, benches, sequencer and testbench, and scratch runs changed one
thing at a time. The table below gives each finding with its fix and the
run that covers it. "Merged" is the netlist of make extract and
"per-finger" is Magic's own.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RV-6
     - 5.8 GHz state on the per-finger netlist: S11 of -6.61 dB at
       slow_hot, so the project's row input_match_5g8 (-8 dB) failed at
       every corner, because the merged netlist carried 1/ng of the outer
       gate fringe (M2 at 5.8 GHz, typical: 138.6 fF of drain capacitance
       as one ng=120 device, 186.4 fF as 120 one-finger devices).
     - Serious
     - The merge adds back the fringe that the kit's ng scaling drops, from
       the kit's cfrw, as one gate-to-drain and one gate-to-source capacitor
       for each merged device (design notes, section 3.7), and the buffer is
       drawn and extracted the same way. Match retuned (Lg 4 nH, Ls 1 nH),
       Lt moved from 1.5 to 1.35 nH, bank re-centred, RL raised to about
       940 ohm and the cascode gate decoupled by 8 pF (design notes,
       sections 4.7 and 4.8). The merged netlist lies within 0.009 % of
       tank centre, 0.19 dB of S11 and 0.024 dB of S21 of the per-finger
       one at typical in every band (make fringe-compare, circuit of
       commit 09e13f5). On the kit's own multi-finger netlist only the
       5.8 GHz tank centre missed (+8.7 to +11.5 %), which RV-12 mends
       (design notes, section 8).
     - Every amplifier row on the netlist with the whole fringe, and the
       rows that the fringe moves on the kit-ng netlist; the
       fringe-compare step of make check; make crossings on both netlists
       in the design notes.
   * - RV-7
     - 3.5 GHz band: the reading, abs(V(out)/V(in)), lay 2.54 dB below
       S21 at typical, so the one window of 8.03 to 20 dB passed parts up
       to about 22.5 dB of S21 and failed good parts below about 10.5 dB.
     - Serious
     - One window per band on the ratio of the raw changes, derived by
       tools/selftest_windows.py from the recorded runs of make
       selftest-runs (20 log10 abs(1 + S11) over the corners, the
       compression at the -25 dBm tone and the detector's residual error,
       with one code of error on each change), and written to
       rtl/selftest_windows.svh. The guard band left in each band is in
       the datasheet, section 8.
     - Row selftest_bench (the transistor readings of every band at every
       corner, and band-edge cases inside and outside each limit).
   * - RV-8
     - S2 stuck off: the 2.3 GHz band read the 2.5 GHz state, 13.2 to
       14.7 dB, inside the window. Three of the six stuck-at faults passed
       at some corner.
     - Serious
     - Two more readings, the 2.3 GHz state at the 2.5 GHz tone and the
       2.5 GHz state at the 2.3 GHz tone, and a pair check on the four
       output changes of the two states at the two tones, against a guard
       derived from the runs. The other stuck faults fail an own-band
       window. The tester's procedure takes the same two readings.
     - Row selftest_bench (one case per stuck fault and corner, readings
       from the states bench with the band code set apart from the tone);
       project row pair_margin on the states bench.
   * - RV-9
     - slow_cold, EN through 10 kohm with 2 ns edges: the function gain
       25 ns after the switch was 0.10 dB below its final value, and the
       gate-feed comment claimed 5 ns.
     - Minor
     - The settling bench (make settling) follows the gain in 2 ns windows
       after a switch from that driver. The bench first ran with the
       1 kohm driver by a parameter slip (design notes, section 2.9).
       With 10 kohm it settles to 0.1 dB within 44 ns at slow_cold and
       34 ns at slow_hot (extracted core and buffer, commit 78f3931),
       which the datasheet gives in section 3, and the comment in
       lna_core now says so.
     - make settling, recorded in the datasheet.
   * - RV-10
     - The rf_detector comments gave a 40 fF tap and a drain level that
       disagreed with lna_bias, and the sequencer testbench reused the
       2.3 GHz readings in every band.
     - Minor
     - Comments corrected from a scratch operating-point run (detector
       drain 0.40 to 0.53 V over the corners, input tap 96 fF). The
       testbench feeds each band the readings of its own transistor runs.
     - Row selftest_bench.


5 Review of the Fringe Retune and Self-Test Windows
===================================================

The design was read again after the gate fringe was counted and the
self-test got per-band windows (two clean-clone CI runs of commit 3ba63f8,
the netlists, the window script and its output, the sequencer, its
testbench and document, and the datasheet), with scratch runs that changed
one thing at a time. "Fringe" is the netlist of make extract with the gate
fringe restored and "kit-ng" the kit's multi-finger netlist. The table
below gives each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RV-11
     - Typical, 2.3 GHz: a copy with RL at l = 140 um and the tank
       inductor's Q twelve times higher had S21 of 20.29 dB and read raw
       6.25 dB at -25 dBm, 1.0 dB below UPPER_2G3, so it passed. The
       windows were spread from good parts, a part with more gain
       compresses more at the tone, and the detector mismatch sat on the
       passing side.
     - Serious
     - Each edge is set from a part trimmed to just inside the limit
       (19.8 to 20.0 dB, 8.0 to 8.2 dB) by circuit changes alone (Lt's Q,
       Lt centred on the band, then the on switches widened), the worst
       over the four corners and both fringe bounds, moved to the reject
       side by the detector mismatch (0.168 dB). Every raised (20.0 to
       20.5 dB) and lowered (7.5 to 8.0 dB) part fails its band at every
       corner on both bounds, by 0.237 dB at least (make selftest-runs on
       commit 16f97ef, windows on commit 45f198f). The windows now fail
       good kit-ng parts at 5.8 GHz (typical, slow_cold, fast_cold) and
       2.5 GHz (fast_cold), which stand in signoff/pending with their
       cause: the input pin term differs between the bounds by up to
       2.9 dB and a 20 dB part compresses at the tone at slow_hot.
     - Project row window_reject_margin on both bounds in CI; selftest
       bench with one raised and one lowered case per band, corner and
       bound; the failing good parts as listed misses.
   * - RV-12
     - Kit-ng netlist: the 5.8 GHz tank lay +8.73 to +11.54 % from its
       band centre, and at fast_cold, 3.5 GHz, the tank was +7.56 % with
       S11 of -6.51 dB. The bank and match were centred on the fringe
       netlist alone, and the two netlists differ by about 100 fF on the
       tank and about 48 fF on M1's gate.
     - Serious
     - XCF 8 um square, XC1 31.2 by 32.25 um, XC2 18.3 by 20.15 um, and a
       match of Ld 4.9 nH, Lg 4.5 nH and Ls 0.85 nH, each centred between
       the two netlists. Tank centres lie within 6.08 % and S11 at -8.92 dB
       or better in every band on both (design notes, section 9). On the
       kit-ng netlist the 2.3 GHz input detector reading falls to 0.161 to
       0.180 mV at the hot crossings, which stands in signoff/pending.
     - signoff/alolna4_kit.toml in CI on the rows that the fringe moves;
       project row input_match_margin (-8 dB) on both netlists; make
       crossings on both netlists.
   * - RV-13
     - A clean-clone CI run of commit 3ba63f8 on a loaded machine: the
       sequencer's flow reached its 30-minute time-out in detailed
       routing, so the flow rows got no figure and alolna4 ended in
       ERROR. The window and pair products were formed in one clock by
       two 12 by 12 multipliers and wide constant products (5,633
       combinational cells, 73,427 um2).
     - Serious
     - The products are formed over several clocks by one serial
       shift-and-add unit with a 15-bit accumulator (selftest_judge), and
       each change is held in place through one shared subtractor. The
       compares stay exact. The routed sequencer has 19,059 um2 of
       standard cells and 1,463 cells (128 flops), setup slack 36.09 ns,
       hold slack 0.092 ns and no route violation, and the flow took
       2 min 52 s on two cores (``FLOW_CORES=2 sh flow/run.sh`` on commit
       b692d89).
     - Project rows flow_area (at most 20,000 um2) and selftest_judge
       (the judge against 64-bit reference products); rows flow_setup,
       flow_hold, flow_violations and selftest_bench.
   * - RV-14
     - The 2.3 and 2.5 GHz pair with S2 stuck off, read at -40 dBm as the
       tester's procedure asked: a 2.4 dB separation at slow_hot carried
       by changes of tens of microvolts, about 2 uV of voltmeter error
       per change.
     - Minor
     - The tester's procedure takes every reading at the -25 dBm
       self-test tone and judges it against the sequencer's own windows
       and pair guard. The datasheet (section 7.2) states the
       repeatability asked of the source between readings at one tone
       and of the voltmeter.
     - Datasheet section 7.2; row pair_margin.
   * - RV-15
     - Stale figures and comments: the sequencer document gave a pair
       guard of 1.315 dB against 1.386 dB in the RTL, old separations in
       its sections 7.2 and 8, a slack of 34.71 ns in section 10, and in
       section 7.1 put the detector mismatch on the passing side. The RL
       comment in lna_core credited the tank's loss to RL.
     - Minor
     - The sequencer document is rewritten from this round's runs
       (windows, guard, flow and co-simulation). The RL comment gives
       Lt's parallel loss at a Q of 10 (195 ohm at 2.3 GHz, 492 ohm at
       5.8 GHz) as the larger share of the tank's loss.
     - Read of the sequencer document against rtl/selftest_windows.svh
       and the flow run.

6 Drawing of the Detectors, Bias and Cascode Decap
==================================================

The same review left one risk open: the 8 pF cascode decap sat in the bias
block, which was not drawn, so its lead to M2's gate was counted nowhere.
The detectors, their taps and the bias were drawn as well, so that every
leaf block of the amplifier is simulated from its extraction. The finding
is named DC-1, since the numbers from RV-16 on belong to the review of
section 7.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DC-1
     - Every corner and band with a 1 mm lead between M2's gate and the
       8 pF decap (1 nH in series): K falls to -114 at slow_cold in the
       2.3 GHz state, near 12 GHz, and to -0.83 at fast_cold in the
       5.8 GHz state, where S21 rises to 23.19 dB (``make decap-lead``,
       commit 2217636, fringe netlist). The decap resonates with its lead
       and leaves M2's gate inductive above it, and the stability bench
       had no lead.
     - Serious
     - The decap moved into lna_core beside M2's gate strap, on its own
       pin next to vcas. The drawn lead is 29.1 um (top plate 14.7 um,
       bottom plate 14.5 um, printed by layout/lna_core.py), and lna_top
       puts 30 pH in series with the decap (LCAS, 1 nH per mm). Every
       stability and gain row holds with it on both bounds; the gate
       takes up to about 500 um before the gain row is missed and 600 um
       before K is (design notes, section 13).
     - Rows stability_k, stability_delta and gain on both configurations
       with LCAS; test_decap_lead (the lead in lna_top is not below the
       drawn one); make decap-lead.

7 Review of the Self-Test on Both Bounds
========================================

The plan for a self-test that serves both fringe bounds (architecture,
section 7) was read against the specification and the built design, and
its budgets were worked through by hand. The four findings on the plan,
two more on the design that it proposed, and a later one on the built
self-test are listed below with what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RV-16
     - ``make selftest-runs`` on commit 17fb3ed: good parts read outside
       their window in the 5.8 GHz band at kit-ng typical, slow_cold and
       fast_cold (guard -0.921 dB), the 2.5 GHz band at kit-ng fast_cold
       (-0.335 dB) and the 2.3 GHz band at fringe slow_hot (-0.054 dB).
     - Serious
     - The follower at 5 mA, an 8.3 ohm output resistor and 240 ohm in
       series with XCF mended the 5.8 GHz band (design notes, section 17).
       The two lower bands needed a retuned match, XC1 and XC2 made
       smaller and an rsil in series with XC1 (section 18).
     - Row window_accept_margin on both configurations, from the
       detector bench at -25 dBm; ``make selftest-runs`` and ``make
       selftest``, where a good part outside its window is a listed miss.
   * - RV-17
     - Typical, 3.5 GHz, fringe netlist: output IP3 near +5 dBm whatever
       the core's gain, so the follower limits linearity and compresses a
       20 dB part at the self-test tone.
     - Serious
     - Follower and sink at 80 fingers each (5 mA), at the old current
       density. IIP3 at 3.5 GHz is -6.06 dBm at its worst corner
       (fast_cold) on commit b0f9170, against -9.78 dBm at typical on commit b7f2dec.
     - Row iip3_every_corner (at least -8 dBm, every corner, fringe
       configuration); the window_reject bench prints the raised part's
       compression.
   * - RV-18
     - Kit-ng, slow_hot, 2.3 GHz, -40 dBm: input reading 0.165 mV against
       0.2 mV, 0.157 mV at fast process, 85 C and 1.08 V.
     - Minor
     - The input tap turned and set to 9 um (design notes, section 14.9),
       and the match of section 18, which lifts the kit-ng pin term at
       2.3 GHz by about 1.1 dB.
     - Rows detector_input_reading and detector_input_reading_ff_hot on
       alolna4_kit; ``make crossings`` on both bounds.
   * - RV-19
     - The crossings rows of signoff/pending came from commit 7a51c84,
       with the detectors and bias then schematic.
     - Minor
     - ``make crossings`` run again on the drawn blocks, on both bounds
       (design notes, section 5).
     - The crossings record of the design notes, section 5.
   * - RV-20
     - The follower and sink twice as wide (6 mA): 17.30 mW at typical,
       the fringe slow_hot 5.8 GHz tank at -9.0 %, kit-ng slow_cold
       5.8 GHz S21 at 21.24 dB.
     - Serious
     - 5 mA, not 6 mA (16.06 mW at typical). XRCF in series with XCF
       takes about 40 fF of effective tank capacitance off at 5.8 GHz,
       which pays for the wider follower's gate, so XCF kept its size,
       and it lowers the 5.8 GHz gain with little effect below.
     - Rows gain_margin (11 to 18.5 dB, every band and corner, both
       configurations), tank_centre and supply_power.
   * - RV-21
     - An explicit gate-source capacitor that halves the pin term's
       spread costs 3.6 to 4.8 dB of S21 and takes the weakest part below
       8 dB.
     - Serious
     - No such capacitor was added. The match values alone could not
       clear the windows with S11 at most -8 dB, and the room came from
       the bank instead: the two lowest tanks moved up by about 2 % and a
       loss in series with XC1 (design notes, section 18).
     - Row gain_margin; the attempts of design notes, section 18.2.
   * - RV-22
     - One conversion a level against about 3 codes rms of DET pin noise
       failed 96 of 200 good parts at fringe slow_hot.
     - Serious
     - 32 conversions a level (design notes, section 19).
     - Rows selftest_noise_good_fails and selftest_noise_stuck_passes.
