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
commit e14307d (24 min 10 s on 8 cores with little else running, clean
clone with shared/ beside it, empty HOME).

| Block | Drawn by | Size (um) | Configuration | Verdict |
|---|---|---|---|---|
| lna_core (cascode, bank, cascode decap) | layout/lna_core.py | 210.8 by 76.5 | signoff/lna_core.toml | SIGNOFF PASS |
| out_buffer (follower, sink, output capacitor) | layout/out_buffer.py | 99.6 by 76.0 | signoff/out_buffer.toml | SIGNOFF PASS |
| lna_bias (mirrors, replica, TEST switch, decaps) | layout/lna_bias.py | 58.0 by 62.3 | signoff/lna_bias.toml | SIGNOFF PASS |
| det_pair (both detectors and their pin taps) | layout/det_pair.py | 65.7 by 58.3 | signoff/det_pair.toml | SIGNOFF PASS |

The table below is spec/table.md of `signoff run signoff/alolna4.toml` in
the same run, which ended SIGNOFF OPEN with 38 of 39 rows met and 3 of 3
planted faults caught, the missed row standing in signoff/pending, over the corners typical, slow_cold, slow_hot and fast_cold and the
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
| Transient power gain, -40 dBm CW at band centre, after a band switch | at least 8, at most 20 | 12.265 | dB | typical band_ghz=5.8 | 12.265 | 14.429 | met |
| Transient power gain at every corner | at least 8, at most 20 | 10.896 | dB | slow_hot band_ghz=5.8 | 10.896 | 15.713 | met |
| Power gain S21 at band centre | at least 8, at most 20 | 11.206 | dB | slow_hot band_ghz=3.5 | 11.206 | 15.752 | met |
| Noise figure at band centre, 50 ohm source | at most 5 | 3.8541 | dB | slow_hot band_ghz=5.8 | 1.6732 | 3.8541 | met |
| Input reflection S11 at band centre | at most -6 | -8.6408 | dB | slow_hot band_ghz=5.8 | -16.387 | -8.6408 | met |
| Tank peak against its band centre | at least -8, at most 8 | -6.882 | % | slow_hot band_ghz=5.8 | -6.882 | 5.5449 | met |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 15.33 |  | fast_cold band_ghz=5.8 | 15.33 | 251.81 | met |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.68259 |  | fast_cold band_ghz=2.3 | 0.58365 | 0.68259 | met |
| Detector gain reading less \|V(out)/V(in)\| at the pins, -40 dBm CW, test mode | at least -1.5, at most 1.5 | -0.18557 | dB | fast_cold band_ghz=2.3 | -0.18557 | 0.088452 | met |
| Supply power, test mode off | at most 18 | 16.061 | mW | typical | 16.061 | 16.061 | met |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 | 0.23811 | dB | fast_cold band_ghz=3.5 | -0.16313 | 0.23811 | met |
| Share of mismatch samples whose model tank centre is within 8% in all four bands | at least 0.95 | 1 |  | slow_hot vdd=1.08, mean of 10 samples | 1 | 1 | met |
| Failed checks of the self-checking sequencer testbench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 | 36.106 | ns | typical | 36.106 | 36.106 | met |
| Worst hold slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 | 0.0903 | ns | typical | 0.0903 | 0.0903 | met |
| Detailed-route violations of the sequencer | at most 0 | 0 |  | typical | 0 | 0 | met |
| Input IP3 at 3.5 GHz from a two-tone run | at least -12 | -6.0614 | dBm | fast_cold band_ghz=3.5 | -6.0614 | -4.2992 | met (stretch) |
| Least rise of the output detector reading per step, -50 to -30 dBm at 3.5 GHz | at least 0 | 54.465 | uV | slow_hot band_ghz=3.5 | 54.465 | 260.1 | met (stretch) |
| S11 in the 5.8 GHz state, 2 dB inside the specification's limit | at most -8 | -8.6408 | dB | slow_hot band_ghz=5.8 | -11.091 | -8.6408 | met |
| S11 at every band centre, 2 dB inside the specification's limit, on both fringe bounds | at most -8 | -8.6408 | dB | slow_hot band_ghz=5.8 | -16.387 | -8.6408 | met |
| Least distance outside its window of a part just above 20 dB or just below 8 dB at the self-test tone | at least 0 | 0.3724 | dB | fast_cold band_ghz=2.5 | 0.3724 | 1.0145 | met |
| S21 at band centre, 3 dB above the specification's least and 1.5 dB below its greatest, so that the self-test windows fit | at least 11, at most 18.5 | 11.206 | dB | slow_hot band_ghz=3.5 | 11.206 | 15.752 | met |
| Input detector reading at -40 dBm, resolvable in a transient at reltol 1e-5 | at least 0.2 | 0.40138 | mV | slow_hot band_ghz=2.3 | 0.40138 | 0.8816 | met |
| Input detector reading at -40 dBm, fast process at 85 C and 1.08 V | at least 0.2 | 0.30581 | mV | fast_cold band_ghz=5.8 temp=85 vdd=1.08 | 0.30581 | 0.4472 | met |
| Input detector change at the -25 dBm self-test tone, twice the 8-code floor at 1.32 V | at least 5.16 | 12.518 | mV | slow_hot band_ghz=2.3 rf_dbm=-25 | 12.518 | 27.142 | met |
| Least distance inside its self-test window of a good part's reading at the -25 dBm tone, less the detector mismatch shift | at least 0 | 0.27333 | dB | slow_hot band_ghz=2.3 rf_dbm=-25 | 0.27333 | 4.6483 | met |
| Input detector change at the self-test tone, fast process at 85 C and 1.08 V | at least 5.16 | 9.5425 | mV | fast_cold band_ghz=5.8 rf_dbm=-25 temp=85 vdd=1.08 | 9.5425 | 13.918 | met |
| Good-part sequences failed, of 200 fixed-seed runs with the DET pins' noise from .noise on every ADC conversion (estimate) | at most 0 | 1 |  | slow_hot | 0 | 1 | missed |
| Stuck-switch sequences passed, of 600 fixed-seed runs with the DET pins' noise from .noise on every ADC conversion (estimate) | at most 0 | 0 |  | typical | 0 | 0 | met |
| Standard-cell area of the routed sequencer, fill and taps aside | at most 20000 | 19753 | um2 | typical | 19753 | 19753 | met |
| Serial judge results that differ from full-width products, corner and random codes in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least VDS above saturation of M1, M2 and the follower sink, 5.8 GHz state | at least 100 | 124.16 | mV | slow_cold band_ghz=5.8 | 124.16 | 124.16 | met |
| Supply power, test mode off, in every band state | at most 18 | 16.061 | mW | typical band_ghz=5.8 | 16.061 | 16.061 | met |
| Detector gain reading less \|V(out)/V(in)\| at the pins, 10 fixed-seed mismatch samples | at least -1.5, at most 1.5 | 0.18997 | dB | typical band_ghz=5.8 sample 6 | -0.17405 | 0.18997 | met |
| Peak-to-peak RF left on either DET pin over the smaller reading, 1 pF pin load | at most 0.1 | 0.007397 |  | slow_cold band_ghz=2.5 | 0.000734 | 0.007397 | met |
| IM3 rise per dB of input between the two-tone runs at -35 and -30 dBm per tone | at least 2.7, at most 3.3 | 3.0996 |  | fast_cold band_ghz=3.5 | 3.0214 | 3.0996 | met (stretch) |
| Input IP3 at 3.5 GHz from a two-tone run, 4 dB above the specification's stretch goal | at least -8 | -6.0614 | dBm | fast_cold band_ghz=3.5 | -6.0614 | -4.2992 | met |
| Noise power of a lone rppd over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.9999 |  | slow_hot | 0.9999 | 0.99994 | met |
| Noise power of a lone rhigh over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.99442 |  | slow_cold | 0.99442 | 0.99798 | met |
| Tank peak against its band centre, 10 fixed-seed mismatch samples at 1.08 V | at least -8, at most 8 | -6.9771 | % | slow_hot band_ghz=5.8 vdd=1.08 sample 2 | -6.9771 | 5.5217 | met |
| S21 pair separation of the 2.3 and 2.5 GHz states across their two tones, less the self-test pair guard | at least 0 | 1.0132 | dB | fast_cold | 1.0132 | 2.0116 | met |

The kit's own multi-finger netlist of every block keeps 1/ng of the outer
gate fringe and is the other bound of what silicon may carry.
signoff/alolna4_kit.toml holds it to the rows that the fringe moves, at the
specification's limits and the project's own, and ended SIGNOFF PASS with
18 of 18 rows in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 in the 5.8 GHz state, 2 dB inside the specification's limit | at most -8 | -15.797 | dB | slow_hot band_ghz=5.8 | -24.343 | -15.797 | met |
| S11 at every band centre, 2 dB inside the specification's limit, on both fringe bounds | at most -8 | -8.5902 | dB | fast_cold band_ghz=3.5 | -25.755 | -8.5902 | met |
| Least distance outside its window of a part just above 20 dB or just below 8 dB at the self-test tone | at least 0 | 0.45013 | dB | slow_cold band_ghz=3.5 | 0.45013 | 1.7715 | met |
| S21 at band centre, 3 dB above the specification's least and 1.5 dB below its greatest, so that the self-test windows fit | at least 11, at most 18.5 | 12.718 | dB | slow_hot band_ghz=2.3 | 12.718 | 16.682 | met |
| Input detector reading at -40 dBm, resolvable in a transient at reltol 1e-5 | at least 0.2 | 0.22412 | mV | slow_hot band_ghz=2.3 | 0.22412 | 1.1503 | met |
| Input detector reading at -40 dBm, fast process at 85 C and 1.08 V | at least 0.2 | 0.22974 | mV | fast_cold band_ghz=2.3 temp=85 vdd=1.08 | 0.22974 | 0.52485 | met |
| Input detector change at the -25 dBm self-test tone, twice the 8-code floor at 1.32 V | at least 5.16 | 7.041 | mV | slow_hot band_ghz=2.3 rf_dbm=-25 | 7.041 | 34.92 | met |
| Least distance inside its self-test window of a good part's reading at the -25 dBm tone, less the detector mismatch shift | at least 0 | 0.45447 | dB | typical band_ghz=2.3 rf_dbm=-25 | 0.45447 | 4.6125 | met |
| Input detector change at the self-test tone, fast process at 85 C and 1.08 V | at least 5.16 | 7.191 | mV | fast_cold band_ghz=2.3 rf_dbm=-25 temp=85 vdd=1.08 | 7.191 | 16.28 | met |
| Good-part sequences failed, of 200 fixed-seed runs with the DET pins' noise from .noise on every ADC conversion (estimate) | at most 0 | 0 |  | typical | 0 | 0 | met |
| Stuck-switch sequences passed, of 600 fixed-seed runs with the DET pins' noise from .noise on every ADC conversion (estimate) | at most 0 | 0 |  | typical | 0 | 0 | met |
| Power gain S21 at band centre | at least 8, at most 20 | 16.682 | dB | fast_cold band_ghz=3.5 | 12.718 | 16.682 | met |
| Noise figure at band centre, 50 ohm source | at most 5 | 2.9117 | dB | slow_hot band_ghz=5.8 | 1.5203 | 2.9117 | met |
| Input reflection S11 at band centre | at most -6 | -8.5902 | dB | fast_cold band_ghz=3.5 | -25.755 | -8.5902 | met |
| Tank peak against its band centre | at least -8, at most 8 | 7.2825 | % | fast_cold band_ghz=2.3 | -3.3687 | 7.2825 | met |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 18.701 |  | fast_cold band_ghz=5.8 | 18.701 | 466.94 | met |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.68044 |  | fast_cold band_ghz=2.3 | 0.58163 | 0.68044 | met |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 | -0.31531 | dB | slow_cold band_ghz=5.8 | -0.31531 | 0.082025 | met |

The block configurations ran their own rows in the same run, and the
tables below are theirs, in the order core, buffer, bias and detector
pair. Their simulated
rows use Magic's own netlist, one device for each finger, and each planted
layout fault (bank enables swapped in the core, the taps' pins exchanged in
the detector pair, a mirror finger moved in the bias) was caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 11.9 | um | typical | 11.9 | 11.9 | met |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least space beside a wide line less its required space | at least 0 | 0.43 | um | typical | 0.43 | 0.43 | met |
| Tank peak of the extracted core against its band centre | at least -8, at most 8 | 5.9805 | % | fast_cold band_ghz=2.3 | -5.779 | 5.9805 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 16 | um | typical | 16 | 16 | met |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least space beside a wide line less its required space | at least 0 | 0.31 | um | typical | 0.31 | 0.31 | met |
| Voltage gain of the extracted follower from its input pin into 50 ohm | at least -7 | -6.1864 | dB | slow_hot band_ghz=5.8 | -6.1864 | -5.4453 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 17.3 | um | typical | 17.3 | 17.3 | met |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least space beside a wide line less its required space | at least 0 | 0.6 | um | typical | 0.6 | 0.6 | met |
| Cascode current over IBIAS, 160 by design, bounded by the supply power and gain margins | at least 74, at most 233 | 176.8 |  | fast_cold | 140.31 | 176.8 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| N+ areas outside a well with some part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | typical | 0 | 0 | met |
| 20 um less the greatest distance from an N+ area to its nearest substrate tie | at least 0 | 16.3 | um | typical | 16.3 | 16.3 | met |
| Pairs spaced below the wide-line space of Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typical | 0 | 0 | met |
| Least space beside a wide line less its required space | at least 0 | 0.06 | um | typical | 0.06 | 0.06 | met |
| Output over input reading of the extracted pair less conv_db and the pins' own ratio, equal -25 dBm tones at 3.5 GHz; a third of the 1.5 dB gain-reading budget | at least -0.5, at most 0.5 | 0.49111 | dB | slow_cold | 0.31109 | 0.49111 | met |

Four items stand open in signoff/pending, which CI prints. Two come
from `make crossings`, outside the sign-off corners. At -40 C and 1.32 V
with slow passives the good kit-ng part of the 2.3 GHz band reaches
16.39 dB and reads above its self-test window (margin -0.93 dB), and the
fringe part at ss, 85 C, 1.08 V with fast passives lies 0.012 dB short of
its window once the mismatch shift is taken off. Supply power at ff,
-40 C, 1.32 V is 19.14 mW against the 18 mW that the specification sets
at typical, where it is 16.06 mW (doc/design_notes.rst, section 5). At the
four sign-off corners every good part reads inside its window on both
bounds without noise, and every part outside 8 to 20 dB outside it
(section 18).

The other two come from the DET pins' own noise, 0.81 to 1.08 mV rms
(about 3 codes, an estimate from `.noise`). The sequencer reads each level
as 32 conversions of each pin, and with that noise on every conversion it
failed the good part in 1 of 200 sequences at fringe slow_hot and in none
elsewhere, and passed none of the 600 stuck-switch sequences at any corner
(the selftest_noise rows). The windows leave the noise out, so a part just
beyond 8 or 20 dB can pass on a noisy reading (doc/design_notes.rst,
section 19).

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
| `make selftest-runs` | Runs the states and detector benches and the parts trimmed to the gain limits at the four corners on both fringe bounds, and the detector mismatch samples (41 min on eight cores with `RUNS_JOBS=8` in the last run), then derives the self-test windows, pair guard and testbench cases from them |
| `make change-noise` | Runs benches/det_noise.sp at the four corners on both fringe bounds and prints the noise of a DET pin change as the sequencer and the tester read it (tools/change_noise.py) |
| `make selftest-windows` | Derives the self-test windows, pair guard and testbench cases again from the recorded runs in tb/selftest_readings.csv |
| `make flow` | Takes selftest_seq through the stock OpenROAD flow for ihp-sg13g2 and prints its slack, route violations, standard-cell area and cell count |
| `make cosim` | Runs selftest_seq in Icarus through d_cosim against the transistor amplifier at typical, its six readings (29 min on one core in the last run, on the sequencer that took one conversion a level; with 32 a level the transient is 16 times longer, and it was not run again) |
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
