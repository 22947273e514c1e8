# alolna4

alolna4 is a four-band switchable low-noise amplifier for the front end of a
multi-band WiMAX receiver on IHP SG13G2. One 1.2 V cascode of sg13_lv NMOS
covers 2.3, 2.5, 3.5 and 5.8 GHz by switching capacitors onto its output
tank, and a source follower drives the 50 ohm output. Two matched square-law
detectors, tapped at the input and output pins and enabled by TEST, let a
tester with one CW source and a DC voltmeter read the gain of each band.

```
            Cb        Lg                      tank --+-- Lt --+-- VDD
 RFIN o----||----+---^^^^---+ M1 gate (M2 above)   |   RL ----+
       |         |          |                      +-- C0 -- SW0 (EN0)
      tap       Ld          Ls                     +-- C1 -- SW1 (EN1)
       |         |          |                      +-- C2 -- SW2 (EN2)
  rf_detector   VB1        VSS                     +-- out_buffer --||--+-- o RFOUT
       |      (lna_bias)                                                |
     DET_IN                                                            tap
                                                                        |
                                                                   rf_detector
                                                                        |
                                                                     DET_OUT
```

## Technique

The tank capacitors are switched by grounded-source NMOS switches. Each
switch gate is fed through a 20 kohm rhigh resistor, so the gate floats at RF
and an on switch is not loaded by its driver. Each switch drain is pulled to
VDD through 25 kohm of rhigh from the inverted enable, so an off switch leaves
only a reverse-biased drain junction in series with its capacitor, and an on
switch carries no DC in that resistor. Small cap_cmim taps at both pins feed
the two detectors, so that a DC-only test reads the gain of each band.

## Results

The table below is spec/table.md of the CI run of `signoff run
signoff/alolna4.toml` on commit 36e73ac, which ended SIGNOFF PASS, over the
corners typical, slow_cold, slow_hot and fast_cold and the four band states.
The drawn core lna_core and buffer out_buffer are simulated from their
extractions: Magic's capacitance, fingers merged by `make extract`, with the
outer gate fringe that the kit's multi-finger model drops added back, so
that they carry what Magic's per-finger netlist carries. The bias and
detectors are simulated from their schematics, so signoff prints such rows
as met "on the schematic". The model rows come from the Python model on the
extracted blocks, the sequencer rows from Icarus and from the stock OpenROAD
flow. doc/datasheet.rst gives the least, greatest and margin of every row
from the same run. That run predates the bank and input match that are
centred between the two fringe bounds (doc/design_notes.rst, section 9).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transient power gain, -40 dBm CW at band centre, after a band switch | at least 8, at most 20 | 15.802 | dB | typical band_ghz=5.8 | 13.924 | 15.802 | met, extracted core and buffer, whole fringe |
| Transient power gain at every corner | at least 8, at most 20 | 10.721 | dB | slow_hot band_ghz=2.5 | 10.721 | 16.517 | met, extracted core and buffer, whole fringe |
| Power gain S21 at band centre | at least 8, at most 20 | 10.818 | dB | slow_hot band_ghz=2.5 | 10.818 | 16.712 | met, extracted core and buffer, whole fringe |
| Noise figure at band centre, 50 ohm source | at most 5 | 3.1211 | dB | slow_hot band_ghz=5.8 | 1.6063 | 3.1211 | met, extracted core and buffer, whole fringe |
| Input reflection S11 at band centre | at most -6 | -8.4741 | dB | fast_cold band_ghz=3.5 | -24.286 | -8.4741 | met, extracted core and buffer, whole fringe |
| Tank peak against its band centre | at least -8, at most 8 | 4.79 | % | fast_cold band_ghz=2.3 | -4.5829 | 4.79 | met, extracted core and buffer, whole fringe |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 8.0289 |  | fast_cold band_ghz=5.8 | 8.0289 | 275.95 | met, extracted core and buffer, whole fringe |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.86537 |  | fast_cold band_ghz=3.5 | 0.54412 | 0.86537 | met, extracted core and buffer, whole fringe |
| Detector gain reading less \|V(out)/V(in)\| at the pins, -40 dBm CW, test mode | at least -1.5, at most 1.5 | -0.091524 | dB | fast_cold band_ghz=2.3 | -0.091524 | 0.052583 | met, extracted core and buffer, whole fringe |
| Supply power, test mode off | at most 18 | 13.576 | mW | typical | 13.576 | 13.576 | met, extracted core and buffer, whole fringe |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 | -0.21074 | dB | slow_cold band_ghz=5.8 | -0.21074 | 0.17151 | met, model |
| Share of mismatch samples whose model tank centre is within 8% in all four bands | at least 0.95 | 1 |  | slow_hot vdd=1.08, mean of 10 samples | 1 | 1 | met, model |
| Failed checks of the self-checking sequencer testbench around the model | at most 0 | 0 |  | typical | 0 | 0 | met, logic in Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met, logic in Icarus |
| Worst setup slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 | 36.495 | ns | typical | 36.495 | 36.495 | met, routed logic |
| Worst hold slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 | 0.0885 | ns | typical | 0.0885 | 0.0885 | met, routed logic |
| Detailed-route violations of the sequencer | at most 0 | 0 |  | typical | 0 | 0 | met, routed logic |
| Input IP3 at 3.5 GHz from a two-tone run | at least -12 | -9.2211 | dBm | fast_cold band_ghz=3.5 | -9.2211 | -7.3632 | met, extracted core and buffer, whole fringe (stretch) |
| Least rise of the output detector reading per step, -50 to -30 dBm at 3.5 GHz | at least 0 | 63.886 | uV | slow_hot band_ghz=3.5 | 63.886 | 258.84 | met, extracted core and buffer, whole fringe (stretch) |
| Least VDS above saturation of M1, M2 and the follower sink, 5.8 GHz state | at least 100 | 124.16 | mV | slow_cold band_ghz=5.8 | 124.16 | 124.16 | met, extracted core and buffer, whole fringe |
| Supply power, test mode off, in every band state | at most 18 | 13.576 | mW | typical band_ghz=3.5 | 13.576 | 13.576 | met, extracted core and buffer, whole fringe |
| Detector gain reading less \|V(out)/V(in)\| at the pins, 10 fixed-seed mismatch samples | at least -1.5, at most 1.5 | 0.17494 | dB | typical band_ghz=5.8 sample 10 | -0.16817 | 0.17494 | met, extracted core and buffer, whole fringe |
| Input detector reading at -40 dBm, resolvable in a transient at reltol 1e-5 | at least 0.2 | 0.39223 | mV | slow_hot band_ghz=2.3 | 0.39223 | 1.0489 | met, extracted core and buffer, whole fringe |
| Peak-to-peak RF left on either DET pin over the smaller reading, 1 pF pin load | at most 0.1 | 0.00256 |  | slow_cold band_ghz=2.5 | 0.000709 | 0.00256 | met, extracted core and buffer, whole fringe |
| IM3 rise per dB of input between the two-tone runs at -35 and -30 dBm per tone | at least 2.7, at most 3.3 | 3.1321 |  | fast_cold band_ghz=3.5 | 3.0267 | 3.1321 | met, extracted core and buffer, whole fringe (stretch) |
| Noise power of a lone rppd over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.9999 |  | slow_hot | 0.9999 | 0.99994 | met, lone resistor |
| Noise power of a lone rhigh over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.99442 |  | slow_cold | 0.99442 | 0.99798 | met, lone resistor |
| Tank peak against its band centre, 10 fixed-seed mismatch samples at 1.08 V | at least -8, at most 8 | 4.7113 | % | fast_cold band_ghz=2.3 vdd=1.08 sample 9 | -4.6096 | 4.7113 | met, extracted core and buffer, whole fringe |
| S11 in the 5.8 GHz state, 2 dB inside the specification's limit | at most -8 | -11.125 | dB | slow_hot band_ghz=5.8 | -14.294 | -11.125 | met, extracted core and buffer, whole fringe |
| Input detector reading at -40 dBm, fast process at 85 C and 1.08 V | at least 0.2 | 0.28916 | mV | fast_cold band_ghz=5.8 temp=85 vdd=1.08 | 0.28916 | 0.48186 | met, extracted core and buffer, whole fringe |
| Input detector change at the -25 dBm self-test tone, twice the 8-code floor at 1.32 V | at least 5.16 | 12.244 | mV | slow_hot band_ghz=2.3 rf_dbm=-25 | 12.244 | 31.909 | met, extracted core and buffer, whole fringe |
| Input detector change at the self-test tone, fast process at 85 C and 1.08 V | at least 5.16 | 9.0665 | mV | fast_cold band_ghz=5.8 rf_dbm=-25 temp=85 vdd=1.08 | 9.0665 | 14.921 | met, extracted core and buffer, whole fringe |
| S21 pair separation of the 2.3 and 2.5 GHz states across their two tones, less the self-test pair guard | at least 0 | 1.0938 | dB | slow_hot | 1.0938 | 2.3436 | met, extracted core and buffer, whole fringe |

The kit's own multi-finger netlist, with 1/ng of the outer gate fringe, is
the other bound of what silicon may carry, and signoff/alolna4_kit.toml
holds it to the rows that the fringe moves. The table below is its
spec/table.md from `signoff run signoff/alolna4_kit.toml -j 1` on commit
1485367, which ended SIGNOFF PASS (extracted core and buffer, kit-ng
netlist, bias and detectors schematic).

| Row | Limit | Worst | Unit | Where | Least | Greatest |
|---|---|---|---|---|---|---|
| S11 in the 5.8 GHz state, 2 dB inside the specification's limit | at most -8 | -15.547 | dB | slow_hot band_ghz=5.8 | -28.72 | -15.547 |
| S11 at every band centre, 2 dB inside the specification's limit, on both fringe bounds | at most -8 | -8.9193 | dB | fast_cold band_ghz=3.5 | -28.72 | -8.9193 |
| Power gain S21 at band centre | at least 8, at most 20 | 18.592 | dB | slow_cold band_ghz=5.8 | 12.071 | 18.592 |
| Noise figure at band centre, 50 ohm source | at most 5 | 2.8227 | dB | slow_hot band_ghz=2.3 | 1.491 | 2.8227 |
| Input reflection S11 at band centre | at most -6 | -8.9193 | dB | fast_cold band_ghz=3.5 | -28.72 | -8.9193 |
| Tank peak against its band centre | at least -8, at most 8 | 6.0805 | % | fast_cold band_ghz=5.8 | -3.9821 | 6.0805 |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 10.247 |  | fast_cold band_ghz=5.8 | 10.247 | 490.39 |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.64902 |  | fast_cold band_ghz=2.3 | 0.54196 | 0.64902 |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 | -0.4622 | dB | slow_cold band_ghz=5.8 | -0.4622 | 0.08886 |

The drawn blocks have their own configurations, signoff/lna_core.toml and
signoff/out_buffer.toml, which ended SIGNOFF PASS in the same CI run: the
kit's KLayout DRC found no error, netgen LVS matched, the planted layout
fault of the core was caught by LVS, and their rows were these. Their
simulated rows use Magic's own netlist, one device for each finger.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tank peak of the extracted core against its band centre | at least -8, at most 8 | 5.0246 | % | fast_cold band_ghz=2.3 | -4.3559 | 5.0246 | met, Magic's per-finger netlist |
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met, drawn GDS |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 11.9 | um | typical | 11.9 | 11.9 | met, drawn GDS |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met, drawn GDS |
| Least space beside a wide line less its required space | at least 0 | 0.43 | um | typical | 0.43 | 0.43 | met, drawn GDS |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain of the extracted follower from its input pin into 50 ohm | at least -7 | -6.585 | dB | slow_hot band_ghz=5.8 | -6.585 | -5.7507 | met, Magic's per-finger netlist |
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met, drawn GDS |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 16 | um | typical | 16 | 16 | met, drawn GDS |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met, drawn GDS |
| Least space beside a wide line less its required space | at least 0 | 0.31 | um | typical | 0.31 | 0.31 | met, drawn GDS |

## Use

| Command | What it does |
|---|---|
| `make` | Simulates the function and sparam benches at typical in all four bands and prints the results |
| `make check` | Installs the Python packages it needs (in build/venv), draws and extracts the core and buffer, runs the tests, compares the merged extraction with Magic's per-finger netlist (`make fringe-compare`) and runs `signoff run` on each configuration in signoff/ |
| `make calibrate` | Runs the detector bench at typical in the 3.5 GHz band; raw_db less pins_db is the conversion ratio typed into that bench |
| `make taps` | S-parameters with and without the detector taps |
| `make layout` | Draws the core and the output buffer (build/gds/lna_core.gds, build/gds/out_buffer.gds) with layout/lna_core.py and layout/out_buffer.py |
| `make extract` | Extracts the drawn core and buffer with `signoff extract`, merges their fingers and adds back the gate fringe that merging drops (build/pex/lna_core.spice, build/pex/out_buffer.spice) |
| `make fringe-compare` | Tank and sparam benches at typical in every band on the merged netlists and on Magic's per-finger ones; fails beyond 0.5 % of tank centre or 0.3 dB of S11 or S21 |
| `make settling` | Gain settling to 0.1 dB after a band switch from a 10 kohm EN driver, four corners, every band |
| `make layout-png` | Renders doc/lna_core_layout.png and doc/out_buffer_layout.png from the built GDS |
| `make crossings` | Runs the shortest block benches at the crossings in tools/crossings.toml on both fringe bounds, outside CI |
| `make selftest` | Runs the sequencer's self-checking testbench and its reset test in Icarus |
| `make selftest-runs` | Runs the states and detector benches and the parts trimmed to the gain limits at the four corners on both fringe bounds, and the detector mismatch samples (about 23 min on five cores, `RUNS_JOBS=5`), then derives the self-test windows, pair guard and testbench cases from them |
| `make selftest-windows` | Derives the self-test windows, pair guard and testbench cases again from the recorded runs in tb/selftest_readings.csv |
| `make flow` | Takes selftest_seq through the stock OpenROAD flow for ihp-sg13g2 and prints its slack, route violations, standard-cell area and cell count |
| `make cosim` | Runs selftest_seq in Icarus through d_cosim against the transistor amplifier at typical, its six readings (29 min on one core in the last run) |
| `make yield` | Model tank yield over 200 mismatch samples at slow_hot and at fast_cold, 1.08 V, and doc/yield.png |
| `make touchstone` | Writes one .s2p file for each band state at typical into build/touchstone/ |
| `make plots` | Renders the datasheet's S-parameter, tank and detector curves and prints the S21 derived from the detector reading |

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, Python 3
with venv, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under
$FLOW_HOME with its ihp-sg13g2 platform, and the sign-off command `signoff`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. Rows
not met yet and parts not built yet are listed in signoff/pending, which CI
prints. Every package that the specification names (numpy, scipy and
scikit-rf) is served, so none stands in for another.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: lna_core, lna_bias, out_buffer, rf_detector, lna_top, ind_q10 |
| benches/ | ngspice decks and their post scripts |
| model/ | Python model of tank, gain and noise figure, its block decks, and the model and yield benches |
| rtl/, tb/ | The self-test sequencer selftest_seq, its testbench, reset test and co-simulation top |
| flow/ | OpenROAD flow settings, SDC and the flow script of selftest_seq |
| signoff/ | Locked limits, the configurations and the pending list |
| doc/ | Datasheet, design review table, design notes, self-test rules, plots |
| tests/ | Tests of the post scripts, their cases and the planted faults |
| layout/ | klayout.db scripts of the core and the output buffer, the finger merge of their extractions, the kit-rule script |
| tools/ | Record scripts and configurations run outside CI (taps, plots, crossings, co-simulation, datasheet table, self-test runs), and the fringe comparison that make check runs |
