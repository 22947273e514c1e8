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

Four of four leaf blocks are drawn and signed off on their own, with the
kit's KLayout DRC clean and netgen LVS matching, in the CI run of .ci/run on
commit ce50e83 (20 min 11 s on 8 cores, clean clone, empty HOME).

| Block | Drawn by | Size (um) | Configuration | Verdict |
|---|---|---|---|---|
| lna_core (cascode, bank, cascode decap) | layout/lna_core.py | 208.3 by 73.2 | signoff/lna_core.toml | SIGNOFF PASS |
| out_buffer (follower, sink, output capacitor) | layout/out_buffer.py | 63.2 by 73.2 | signoff/out_buffer.toml | SIGNOFF PASS |
| lna_bias (mirrors, replica, TEST switch, decaps) | layout/lna_bias.py | 58.0 by 62.3 | signoff/lna_bias.toml | SIGNOFF PASS |
| det_pair (both detectors and their pin taps) | layout/det_pair.py | 62.6 by 58.3 | signoff/det_pair.toml | SIGNOFF PASS |

The table below is spec/table.md of `signoff run signoff/alolna4.toml` in
the same run, which ended SIGNOFF PASS with 34 of 34 rows and 3 of 3 planted
faults, over the corners typical, slow_cold, slow_hot and fast_cold and the
four band states. Every block is simulated from its extraction: Magic's
capacitance, fingers merged by `make extract`, with the outer gate fringe
that the kit's multi-finger model drops added back and couplings under
0.1 fF moved to ground, and the cascode decap's drawn lead as 30 pH in
series. signoff prints such rows as "met". The model rows come from the
Python model on the extracted blocks, the sequencer rows from Icarus and
from the stock OpenROAD flow. doc/datasheet.rst gives the least, greatest
and margin of every row from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transient power gain, -40 dBm CW at band centre, after a band switch | at least 8, at most 20 | 14.701 | dB | typical band_ghz=5.8 | 14.61 | 14.701 | met |
| Transient power gain at every corner | at least 8, at most 20 | 11.372 | dB | slow_hot band_ghz=2.3 | 11.372 | 16.189 | met |
| Power gain S21 at band centre | at least 8, at most 20 | 11.416 | dB | slow_hot band_ghz=2.3 | 11.416 | 16.388 | met |
| Noise figure at band centre, 50 ohm source | at most 5 | 3.4438 | dB | slow_hot band_ghz=5.8 | 1.6025 | 3.4438 | met |
| Input reflection S11 at band centre | at most -6 | -9.361 | dB | slow_hot band_ghz=5.8 | -35.605 | -9.361 | met |
| Tank peak against its band centre | at least -8, at most 8 | -6.0963 | % | slow_hot band_ghz=5.8 | -6.0963 | 3.7814 | met |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 9.5378 |  | fast_cold band_ghz=5.8 | 9.5378 | 274.76 | met |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.65158 |  | fast_cold band_ghz=2.3 | 0.54439 | 0.65158 | met |
| Detector gain reading less \|V(out)/V(in)\| at the pins, -40 dBm CW, test mode | at least -1.5, at most 1.5 | -0.13623 | dB | fast_cold band_ghz=2.3 | -0.13623 | 0.044289 | met |
| Supply power, test mode off | at most 18 | 13.576 | mW | typical | 13.576 | 13.576 | met |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 | -0.22482 | dB | slow_cold band_ghz=5.8 | -0.22482 | 0.20695 | met |
| Share of mismatch samples whose model tank centre is within 8% in all four bands | at least 0.95 | 1 |  | slow_hot vdd=1.08, mean of 10 samples | 1 | 1 | met |
| Failed checks of the self-checking sequencer testbench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 | 36.097 | ns | typical | 36.097 | 36.097 | met |
| Worst hold slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 | 0.0853 | ns | typical | 0.0853 | 0.0853 | met |
| Detailed-route violations of the sequencer | at most 0 | 0 |  | typical | 0 | 0 | met |
| Input IP3 at 3.5 GHz from a two-tone run | at least -12 | -10.528 | dBm | fast_cold band_ghz=3.5 | -10.528 | -7.8637 | met (stretch) |
| Least rise of the output detector reading per step, -50 to -30 dBm at 3.5 GHz | at least 0 | 62.41 | uV | slow_hot band_ghz=3.5 | 62.41 | 290.66 | met (stretch) |
| S11 in the 5.8 GHz state, 2 dB inside the specification's limit | at most -8 | -9.361 | dB | slow_hot band_ghz=5.8 | -10.655 | -9.361 | met |
| S11 at every band centre, 2 dB inside the specification's limit, on both fringe bounds | at most -8 | -9.361 | dB | slow_hot band_ghz=5.8 | -35.605 | -9.361 | met |
| Least distance outside its window of a part just above 20 dB or just below 8 dB at the self-test tone | at least 0 | 0.22439 | dB | slow_hot band_ghz=5.8 | 0.22439 | 0.88249 | met |
| Input detector reading at -40 dBm, resolvable in a transient at reltol 1e-5 | at least 0.2 | 0.29569 | mV | slow_hot band_ghz=2.3 | 0.29569 | 0.76385 | met |
| Input detector reading at -40 dBm, fast process at 85 C and 1.08 V | at least 0.2 | 0.27191 | mV | fast_cold band_ghz=2.3 temp=85 vdd=1.08 | 0.27191 | 0.3482 | met |
| Input detector change at the -25 dBm self-test tone, twice the 8-code floor at 1.32 V | at least 5.16 | 9.2737 | mV | slow_hot band_ghz=2.3 rf_dbm=-25 | 9.2737 | 23.486 | met |
| Input detector change at the self-test tone, fast process at 85 C and 1.08 V | at least 5.16 | 8.5029 | mV | fast_cold band_ghz=2.3 rf_dbm=-25 temp=85 vdd=1.08 | 8.5029 | 10.852 | met |
| Standard-cell area of the routed sequencer, fill and taps aside | at most 20000 | 18888 | um2 | typical | 18888 | 18888 | met |
| Serial judge results that differ from full-width products, corner and random codes in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least VDS above saturation of M1, M2 and the follower sink, 5.8 GHz state | at least 100 | 124.16 | mV | slow_cold band_ghz=5.8 | 124.16 | 124.16 | met |
| Supply power, test mode off, in every band state | at most 18 | 13.576 | mW | typical band_ghz=3.5 | 13.576 | 13.576 | met |
| Detector gain reading less \|V(out)/V(in)\| at the pins, 10 fixed-seed mismatch samples | at least -1.5, at most 1.5 | -0.1222 | dB | typical band_ghz=2.3 sample 6 | -0.1222 | 0.078068 | met |
| Peak-to-peak RF left on either DET pin over the smaller reading, 1 pF pin load | at most 0.1 | 0.005951 |  | slow_cold band_ghz=2.3 | 0.000783 | 0.005951 | met |
| IM3 rise per dB of input between the two-tone runs at -35 and -30 dBm per tone | at least 2.7, at most 3.3 | 3.1568 |  | fast_cold band_ghz=3.5 | 3.0271 | 3.1568 | met (stretch) |
| Noise power of a lone rppd over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.9999 |  | slow_hot | 0.9999 | 0.99994 | met |
| Noise power of a lone rhigh over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.99442 |  | slow_cold | 0.99442 | 0.99798 | met |
| Tank peak against its band centre, 10 fixed-seed mismatch samples at 1.08 V | at least -8, at most 8 | -6.1766 | % | slow_hot band_ghz=5.8 vdd=1.08 sample 1 | -6.1766 | 3.7211 | met |
| S21 pair separation of the 2.3 and 2.5 GHz states across their two tones, less the self-test pair guard | at least 0 | 1.0632 | dB | slow_hot | 1.0632 | 2.533 | met |

The kit's own multi-finger netlist of every block keeps 1/ng of the outer
gate fringe and is the other bound of what silicon may carry.
signoff/alolna4_kit.toml holds it to the rows that the fringe moves, at the
specification's limits and the project's own, and ended SIGNOFF OPEN in the
same run: its three missed rows are the input detector readings at 2.3 GHz,
which stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 in the 5.8 GHz state, 2 dB inside the specification's limit | at most -8 | -16.099 | dB | slow_hot band_ghz=5.8 | -31.655 | -16.099 | met |
| S11 at every band centre, 2 dB inside the specification's limit, on both fringe bounds | at most -8 | -8.9043 | dB | fast_cold band_ghz=3.5 | -31.655 | -8.9043 | met |
| Least distance outside its window of a part just above 20 dB or just below 8 dB at the self-test tone | at least 0 | 0.25621 | dB | slow_cold band_ghz=3.5 | 0.25621 | 1.6823 | met |
| Input detector reading at -40 dBm, resolvable in a transient at reltol 1e-5 | at least 0.2 | 0.16472 | mV | slow_hot band_ghz=2.3 | 0.16472 | 1.076 | missed |
| Input detector reading at -40 dBm, fast process at 85 C and 1.08 V | at least 0.2 | 0.15657 | mV | fast_cold band_ghz=2.3 temp=85 vdd=1.08 | 0.15657 | 0.48235 | missed |
| Input detector change at the -25 dBm self-test tone, twice the 8-code floor at 1.32 V | at least 5.16 | 5.1877 | mV | slow_hot band_ghz=2.3 rf_dbm=-25 | 5.1877 | 32.746 | met |
| Input detector change at the self-test tone, fast process at 85 C and 1.08 V | at least 5.16 | 4.9089 | mV | fast_cold band_ghz=2.3 rf_dbm=-25 temp=85 vdd=1.08 | 4.9089 | 14.986 | missed |
| Power gain S21 at band centre | at least 8, at most 20 | 18.708 | dB | slow_cold band_ghz=5.8 | 12.075 | 18.708 | met |
| Noise figure at band centre, 50 ohm source | at most 5 | 2.8242 | dB | slow_hot band_ghz=2.3 | 1.4909 | 2.8242 | met |
| Input reflection S11 at band centre | at most -6 | -8.9043 | dB | fast_cold band_ghz=3.5 | -31.655 | -8.9043 | met |
| Tank peak against its band centre | at least -8, at most 8 | 6.1143 | % | fast_cold band_ghz=5.8 | -3.9816 | 6.1143 | met |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 10.493 |  | fast_cold band_ghz=5.8 | 10.493 | 519.97 | met |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.64917 |  | fast_cold band_ghz=2.3 | 0.54208 | 0.64917 | met |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 | -0.5666 | dB | slow_cold band_ghz=5.8 | -0.5666 | 0.081918 | met |

The block configurations ran their own rows in the same run; the bias row
below is from the CI run on commit deb3f5e, whose bench loads the bias with
the schematics of the core, buffer and detector pair (the other block rows
read the same in both runs). Their simulated
rows use Magic's own netlist, one device for each finger, and each planted
layout fault (bank enables swapped in the core, the taps' pins exchanged in
the detector pair, a mirror finger moved in the bias) was caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tank peak of the extracted core against its band centre | at least -8, at most 8 | -5.1675 | % | slow_hot band_ghz=2.3 | -5.1675 | 4.0166 | met |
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

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cascode current over IBIAS, 160 by design, bounded by the supply power and gain margins | at least 74, at most 233 | 176.8 |  | fast_cold | 140.31 | 176.8 | met |
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 17.3 | um | typical | 17.3 | 17.3 | met |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least space beside a wide line less its required space | at least 0 | 0.6 | um | typical | 0.6 | 0.6 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output over input reading of the extracted pair less conv_db and the pins' own ratio, equal -25 dBm tones at 3.5 GHz; a third of the 1.5 dB gain-reading budget | at least -0.5, at most 0.5 | 0.43641 | dB | slow_cold | 0.31068 | 0.43641 | met |
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 16.3 | um | typical | 16.3 | 16.3 | met |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least space beside a wide line less its required space | at least 0 | 0.06 | um | typical | 0.06 | 0.06 | met |

Six items stand open in signoff/pending, which CI prints. On the kit-ng
netlist the 2.3 GHz input detector reads 0.165 mV at -40 dBm at slow_hot and
0.157 mV at fast process, 85 C and 1.08 V against the project's 0.2 mV, and
4.91 mV at the -25 dBm self-test tone at that crossing against 5.16 mV. The
input pin term 20 log10 abs(1 + S11) is about -2.8 dB there against 0 dB on
the fringe netlist, and the drawn pair reads about 0.9 dB below its
schematic (doc/design_notes.rst, section 14.5). The hot crossings of make
crossings were not run again on the drawn pair. The self-test windows, set
from parts at the 8 and 20 dB limits on both bounds, fail good kit-ng parts
in the 5.8 GHz band (typical, slow_cold, fast_cold) and the 2.5 GHz band
(fast_cold) and a good fringe part at slow_hot in the 2.3 GHz band, which
the testbench lists as misses (section 14.6).

## Use

| Command | What it does |
|---|---|
| `make` | Simulates the function and sparam benches at typical in all four bands and prints the results |
| `make check` | Installs the Python packages it needs (in build/venv), draws and extracts the four blocks, runs the tests, compares the merged extraction with Magic's per-finger netlist (`make fringe-compare`) and runs `signoff run` on each configuration in signoff/ |
| `make calibrate` | Runs the detector bench at typical in the 3.5 GHz band; raw_db less pins_db is the conversion ratio typed into benches/reading.inc |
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
