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

The table below is spec/table.md of the CI run of `signoff run signoff/alolna4.toml` on commit cad4af5, which ended SIGNOFF OPEN. Every figure comes from the schematic, over the corners typical, slow_cold, slow_hot and fast_cold and the four band states. Rows marked not measured belong to parts that are not built yet and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transient power gain, -40 dBm CW at band centre, after a band switch | at least 8, at most 20 | 16.396 | dB | typical band_ghz=2.3 | 13.127 | 16.396 | met on the schematic |
| Transient power gain at every corner | at least 8, at most 20 | 16.958 | dB | fast_cold band_ghz=2.3 | 12.441 | 16.958 | met on the schematic |
| Power gain S21 at band centre | at least 8, at most 20 | 16.959 | dB | fast_cold band_ghz=2.3 | 12.653 | 16.959 | met on the schematic |
| Noise figure at band centre, 50 ohm source | at most 5 | 3.6147 | dB | slow_hot band_ghz=5.8 | 1.5875 | 3.6147 | met on the schematic |
| Input reflection S11 at band centre | at most -6 | -7.2128 | dB | slow_hot band_ghz=5.8 | -31.811 | -7.2128 | met on the schematic |
| Tank peak against its band centre | at least -8, at most 8 | -5.0852 | % | slow_hot band_ghz=2.3 | -5.0852 | 4.0408 | met on the schematic |
| Least Rollett factor K from 0.5 to 15 GHz | at least 1 | 12.668 |  | fast_cold band_ghz=5.8 | 12.668 | 129.64 | met on the schematic |
| Greatest \|delta\| from 0.5 to 15 GHz | at most 1 | 0.88799 |  | slow_hot band_ghz=5.8 | 0.54111 | 0.88799 | met on the schematic |
| Detector gain reading less \|V(out)/V(in)\| at the pins, -40 dBm CW, test mode | at least -1.5, at most 1.5 | -0.16274 | dB | slow_cold band_ghz=2.3 | -0.16274 | 0.14369 | met on the schematic |
| Supply power, test mode off | at most 18 | 13.576 | mW | typical | 13.576 | 13.576 | met on the schematic |
| Model gain less transistor S21 at band centre, same corner | at least -1, at most 1 |  | dB |  |  |  | not measured |
| Share of mismatch samples whose model tank centre is within 8% in all four bands | at least 0.95 |  |  |  |  |  | not measured |
| Failed checks of the self-checking sequencer testbench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer at its slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations of the sequencer | at most 0 |  |  |  |  |  | not measured |
| Input IP3 at 3.5 GHz from a two-tone run | at least -12 | -11.831 | dBm | slow_cold band_ghz=3.5 | -11.831 | -10.126 | met on the schematic (stretch) |
| Least rise of the output detector reading per step, -50 to -30 dBm at 3.5 GHz | at least 0 | 116.17 | uV | slow_hot band_ghz=3.5 | 116.17 | 335.65 | met on the schematic (stretch) |
| Least VDS above saturation of M1, M2 and the follower sink, 5.8 GHz state | at least 100 | 124.16 | mV | slow_cold band_ghz=5.8 | 124.16 | 124.16 | met on the schematic |
| Supply power, test mode off, in every band state | at most 18 | 13.576 | mW | typical band_ghz=5.8 | 13.576 | 13.576 | met on the schematic |
| Detector gain reading less \|V(out)/V(in)\| at the pins, 10 fixed-seed mismatch samples | at least -1.5, at most 1.5 | 0.14686 | dB | typical band_ghz=2.3 sample 8 | -0.13002 | 0.14686 | met on the schematic |
| Input detector reading at -40 dBm, resolvable in a transient at reltol 1e-5 | at least 0.2 | 0.25123 | mV | slow_hot band_ghz=2.3 | 0.25123 | 0.73808 | met on the schematic |
| Noise power of a lone rppd over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.9999 |  | slow_hot | 0.9999 | 0.99994 | met |
| Noise power of a lone rhigh over 4kTR, so that nf_db counts resistor noise | at least 0.95, at most 1.05 | 0.99442 |  | slow_cold | 0.99442 | 0.99798 | met |

## Use

| Command | What it does |
|---|---|
| `make` | Simulates the function and sparam benches at typical in all four bands and prints the results |
| `make check` | Installs the Python packages it needs (in build/venv), runs the tests and runs `signoff run` on each configuration in signoff/ |
| `make calibrate` | Runs the detector bench at typical in the 3.5 GHz band; raw_db less pins_db is the conversion ratio typed into that bench |
| `make taps` | S-parameters with and without the detector taps |
| `make layout` | Draws the core (build/gds/lna_core.gds) with layout/lna_core.py |
| `make extract` | Extracts the drawn core with `signoff extract` and merges its fingers (build/pex/lna_core.spice) |
| `make layout-png` | Renders doc/lna_core_layout.png from the built GDS |
| `make crossings` | Runs the shortest block benches at the crossings in tools/crossings.toml, outside CI |

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, Python 3
with venv, and the sign-off command `signoff`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. Rows
not met yet and parts not built yet are listed in signoff/pending, which CI
prints. Every package that the specification names (numpy, scipy and
scikit-rf) is served, so none stands in for another.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: lna_core, lna_bias, out_buffer, rf_detector, lna_top, ind_q10 |
| benches/ | ngspice decks and their post scripts |
| signoff/ | Locked limits, the configuration and the pending list |
| doc/ | Datasheet, design review table, design notes, self-test rules, plots |
| tests/ | Tests of the post scripts, their cases and the planted faults |
| layout/ | klayout.db script of the core, the finger merge of its extraction, the kit-rule script |
| tools/ | Record scripts and configurations run outside CI (taps, plots, crossings) |
