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
  det_pair      VB1        VSS                     +-- out_buffer --||--+-- o RFOUT
       |      (lna_bias)                                                |
     DET_IN                                                            tap
                                                                        |
                                                                    det_pair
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

The table below is spec/table.md of `signoff run signoff/alolna4.toml` in
the CI run of .ci/run on commit 488d3ea, which ended SIGNOFF PASS with 34
of 34 rows and 3 of 3 planted faults, over the corners typical, slow_cold,
slow_hot and fast_cold and the four band states. The whole CI run took
13 min 57 s on 8 cores. The drawn core lna_core and buffer out_buffer are
simulated from their extractions: Magic's capacitance, fingers merged by
`make extract`, with the outer gate fringe that the kit's multi-finger
model drops added back, so that they carry what Magic's per-finger netlist
carries. The bias and detectors are simulated from their schematics, so
signoff prints such rows as met "on the schematic". The model rows come
from the Python model on the extracted blocks, the sequencer rows from
Icarus and from the stock OpenROAD flow. doc/datasheet.rst gives the least,
greatest and margin of every row from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transient power gain, -40 dBm CW at band centre, after a band switch | at least 8, at most 20 | 14.68 | dB | typical band_ghz=2.5 | 14.561 | 14.68 | met on the schematic |
| Transient power gain at every corner | at least 8, at most 20 | 11.365 | dB | slow_hot band_ghz=2.3 | 11.365 | 16.161 | met on the schematic |
| Power gain S21 at band centre | at least 8, at most 20 | 11.409 | dB | slow_hot band_ghz=2.3 | 11.409 | 16.205 | met on the schematic |
| Noise figure at band centre, 50 ohm source | at most 5 | 3.4623 | dB | slow_hot band_ghz=5.8 | 1.6018 | 3.4623 | met on the schematic |
| Input reflection S11 at band centre | at most -6 | -9.0705 | dB | slow_hot band_ghz=5.8 | -36.623 | -9.0705 | met on the schematic |
| Tank peak against its band centre | at least -8, at most 8 | -6.081 | % | slow_hot band_ghz=5.8 | -6.081 | 3.7717 | met on the schematic |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 9.2784 |  | fast_cold band_ghz=5.8 | 9.2784 | 263.56 | met on the schematic |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.99219 |  | slow_hot band_ghz=2.3 | 0.5442 | 0.99219 | met on the schematic |
| Detector gain reading less \|V(out)/V(in)\| at the pins, -40 dBm CW, test mode | at least -1.5, at most 1.5 | -0.10443 | dB | fast_cold band_ghz=2.3 | -0.10443 | 0.049781 | met on the schematic |
| Supply power, test mode off | at most 18 | 13.576 | mW | typical | 13.576 | 13.576 | met on the schematic |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 | 0.23155 | dB | fast_cold band_ghz=3.5 | -0.070268 | 0.23155 | met on the schematic |
| Share of mismatch samples whose model tank centre is within 8% in all four bands | at least 0.95 | 1 |  | slow_hot vdd=1.08, mean of 10 samples | 1 | 1 | met on the schematic |
| Failed checks of the self-checking sequencer testbench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 | 36.514 | ns | typical | 36.514 | 36.514 | met |
| Worst hold slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 | 0.0984 | ns | typical | 0.0984 | 0.0984 | met |
| Detailed-route violations of the sequencer | at most 0 | 0 |  | typical | 0 | 0 | met |
| Input IP3 at 3.5 GHz from a two-tone run | at least -12 | -10.498 | dBm | fast_cold band_ghz=3.5 | -10.498 | -7.8461 | met on the schematic (stretch) |
| Least rise of the output detector reading per step, -50 to -30 dBm at 3.5 GHz | at least 0 | 70.464 | uV | slow_hot band_ghz=3.5 | 70.464 | 334.43 | met on the schematic (stretch) |
| S11 in the 5.8 GHz state, 2 dB inside the specification's limit | at most -8 | -9.0705 | dB | slow_hot band_ghz=5.8 | -10.234 | -9.0705 | met on the schematic |
| S11 at every band centre, 2 dB inside the specification's limit, on both fringe bounds | at most -8 | -9.0705 | dB | slow_hot band_ghz=5.8 | -36.623 | -9.0705 | met on the schematic |
| Least distance outside its window of a part just above 20 dB or just below 8 dB at the self-test tone | at least 0 | 0.28686 | dB | slow_hot band_ghz=2.3 | 0.28686 | 1.0427 | met on the schematic |
| Standard-cell area of the routed sequencer, fill and taps aside | at most 20000 | 18817 | um2 | typical | 18817 | 18817 | met |
| Serial judge results that differ from full-width products, corner and random codes in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least VDS above saturation of M1, M2 and the follower sink, 5.8 GHz state | at least 100 | 124.16 | mV | slow_cold band_ghz=5.8 | 124.16 | 124.16 | met on the schematic |
| Supply power, test mode off, in every band state | at most 18 | 13.576 | mW | typical band_ghz=3.5 | 13.576 | 13.576 | met on the schematic |
| Detector gain reading less \|V(out)/V(in)\| at the pins, 10 fixed-seed mismatch samples | at least -1.5, at most 1.5 | -0.1711 | dB | typical band_ghz=2.3 sample 1 | -0.1711 | 0.16261 | met on the schematic |
| Input detector reading at -40 dBm, resolvable in a transient at reltol 1e-5 | at least 0.2 | 0.33093 | mV | slow_hot band_ghz=2.3 | 0.33093 | 0.84672 | met on the schematic |
| Peak-to-peak RF left on either DET pin over the smaller reading, 1 pF pin load | at most 0.1 | 0.002808 |  | slow_cold band_ghz=2.3 | 0.000783 | 0.002808 | met on the schematic |
| IM3 rise per dB of input between the two-tone runs at -35 and -30 dBm per tone | at least 2.7, at most 3.3 | 3.1561 |  | fast_cold band_ghz=3.5 | 3.0272 | 3.1561 | met on the schematic (stretch) |
| Noise power of a lone rppd over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.9999 |  | slow_hot | 0.9999 | 0.99994 | met |
| Noise power of a lone rhigh over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.99442 |  | slow_cold | 0.99442 | 0.99798 | met |
| Tank peak against its band centre, 10 fixed-seed mismatch samples at 1.08 V | at least -8, at most 8 | -6.2015 | % | slow_hot band_ghz=5.8 vdd=1.08 sample 8 | -6.2015 | 3.7098 | met on the schematic |
| Input detector reading at -40 dBm, fast process at 85 C and 1.08 V | at least 0.2 | 0.30874 | mV | fast_cold band_ghz=2.3 temp=85 vdd=1.08 | 0.30874 | 0.393 | met on the schematic |
| Input detector change at the -25 dBm self-test tone, twice the 8-code floor at 1.32 V | at least 5.16 | 10.358 | mV | slow_hot band_ghz=2.3 rf_dbm=-25 | 10.358 | 25.959 | met on the schematic |
| Input detector change at the self-test tone, fast process at 85 C and 1.08 V | at least 5.16 | 9.6339 | mV | fast_cold band_ghz=2.3 rf_dbm=-25 temp=85 vdd=1.08 | 9.6339 | 12.221 | met on the schematic |
| S21 pair separation of the 2.3 and 2.5 GHz states across their two tones, less the self-test pair guard | at least 0 | 1.0797 | dB | slow_hot | 1.0797 | 2.5463 | met on the schematic |

The kit's own multi-finger netlist of the core and buffer keeps 1/ng of the
outer gate fringe and is the other bound of what silicon may carry.
signoff/alolna4_kit.toml holds it to the rows that the fringe moves, at the
specification's limits, and ended SIGNOFF PASS in the same CI run with
these figures (bias and detectors from their schematics).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 in the 5.8 GHz state, 2 dB inside the specification's limit | at most -8 | -15.547 | dB | slow_hot band_ghz=5.8 | -28.72 | -15.547 | met on the schematic |
| S11 at every band centre, 2 dB inside the specification's limit, on both fringe bounds | at most -8 | -8.9193 | dB | fast_cold band_ghz=3.5 | -28.72 | -8.9193 | met on the schematic |
| Least distance outside its window of a part just above 20 dB or just below 8 dB at the self-test tone | at least 0 | 0.31567 | dB | slow_cold band_ghz=3.5 | 0.31567 | 1.7455 | met on the schematic |
| Power gain S21 at band centre | at least 8, at most 20 | 18.592 | dB | slow_cold band_ghz=5.8 | 12.071 | 18.592 | met on the schematic |
| Noise figure at band centre, 50 ohm source | at most 5 | 2.8227 | dB | slow_hot band_ghz=2.3 | 1.491 | 2.8227 | met on the schematic |
| Input reflection S11 at band centre | at most -6 | -8.9193 | dB | fast_cold band_ghz=3.5 | -28.72 | -8.9193 | met on the schematic |
| Tank peak against its band centre | at least -8, at most 8 | 6.0805 | % | fast_cold band_ghz=5.8 | -3.9821 | 6.0805 | met on the schematic |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 10.247 |  | fast_cold band_ghz=5.8 | 10.247 | 490.39 | met on the schematic |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.64902 |  | fast_cold band_ghz=2.3 | 0.54196 | 0.64902 | met on the schematic |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 | -0.4622 | dB | slow_cold band_ghz=5.8 | -0.4622 | 0.08886 | met on the schematic |

The drawn blocks have their own configurations, signoff/lna_core.toml and
signoff/out_buffer.toml, which ended SIGNOFF PASS in the same CI run: the
kit's KLayout DRC found no error, netgen LVS matched, the planted layout
fault of the core was caught by LVS, and their rows were these. Their
simulated rows use Magic's own netlist, one device for each finger.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tank peak of the extracted core against its band centre | at least -8, at most 8 | -5.1755 | % | slow_hot band_ghz=2.3 | -5.1755 | 4.0031 | met |
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 11.9 | um | typical | 11.9 | 11.9 | met |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least space beside a wide line less its required space | at least 0 | 0.43 | um | typical | 0.43 | 0.43 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain of the extracted follower from its input pin into 50 ohm | at least -7 | -6.585 | dB | slow_hot band_ghz=5.8 | -6.585 | -5.7507 | met |
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 16 | um | typical | 16 | 16 | met |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least space beside a wide line less its required space | at least 0 | 0.31 | um | typical | 0.31 | 0.31 | met |

Three items stand open in signoff/pending, which CI prints. The self-test
windows, set from parts at the 8 and 20 dB limits on both bounds, fail good
kit-ng parts in the 5.8 GHz band (typical, slow_cold, fast_cold) and the
2.5 GHz band (fast_cold), which the testbench lists as misses
(doc/design_notes.rst, section 10.3). On the kit-ng netlist the 2.3 GHz
input detector reading falls below the project's 0.2 mV at -40 dBm and
5.16 mV at -25 dBm at the hot crossings of make crossings (section 9.5).

## Use

| Command | What it does |
|---|---|
| `make` | Simulates the function and sparam benches at typical in all four bands and prints the results |
| `make check` | Installs the Python packages it needs (in build/venv), draws and extracts the four blocks, runs the tests, compares the merged extraction with Magic's per-finger netlist (`make fringe-compare`) and runs `signoff run` on each configuration in signoff/ |
| `make calibrate` | Runs the detector bench at typical in the 3.5 GHz band; raw_db less pins_db is the conversion ratio typed into benches/conversion.inc |
| `make taps` | S-parameters with and without the detector taps |
| `make layout` | Draws the core, output buffer, bias and detector pair (build/gds/BLOCK.gds) with layout/BLOCK.py |
| `make extract` | Extracts the four drawn blocks with `signoff extract`, merges their fingers and adds back the gate fringe that merging drops (build/pex/BLOCK.spice), and writes the kit-ng twins (build/pex/BLOCK_kit.spice) |
| `make fringe-compare` | Tank and sparam benches at typical in every band on the merged netlists and on Magic's per-finger ones; fails beyond 0.5 % of tank centre or 0.3 dB of S11 or S21 |
| `make settling` | Gain settling to 0.1 dB after a band switch from a 10 kohm EN driver, four corners, every band |
| `make layout-png` | Renders doc/BLOCK_layout.png of the four blocks from the built GDS |
| `make decap-lead` | Stability and sparam benches at every corner and band with a longer cascode decap lead (`LEAD=1000` um by default), outside CI |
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
| spice/ | One subcircuit a file: lna_core, lna_bias, out_buffer, det_pair, lna_top, ind_q10 |
| benches/ | ngspice decks and their post scripts |
| model/ | Python model of tank, gain and noise figure, its block decks, and the model and yield benches |
| rtl/, tb/ | The self-test sequencer selftest_seq, its testbench, reset test and co-simulation top |
| flow/ | OpenROAD flow settings, SDC and the flow script of selftest_seq |
| signoff/ | Locked limits, the configurations and the pending list |
| doc/ | Datasheet, design review table, design notes, self-test rules, plots |
| tests/ | Tests of the post scripts, their cases and the planted faults |
| layout/ | klayout.db scripts of the four drawn blocks, the finger merge of their extractions, the kit-rule script |
| tools/ | Record scripts and configurations run outside CI (taps, plots, crossings, co-simulation, datasheet table, self-test runs), and the fringe comparison that make check runs |
