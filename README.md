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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | Simulates the function and sparam benches at typical in all four bands and prints the results |
| `make check` | Installs the Python packages it needs (in build/venv), runs the tests and runs `signoff run` on each configuration in signoff/ |
| `make calibrate` | Runs the detector bench at typical in the 3.5 GHz band; raw_db less pins_db is the conversion ratio typed into that bench |
| `make taps` | S-parameters with and without the detector taps |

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
| tools/ | Record scripts run outside CI (taps, plots) |
