#!/usr/bin/env python3
# ==============================================================================
# settling_post.py  Band-switch settling time to 0.1 dB of gain
# ==============================================================================

import sys

import measure

WINDOW    = 2e-9
STEP      = 1e-9
SETTLED   = 10e-9
TOLERANCE = 0.1
DRIFT     = 0.02


def window_gain(time, output, emf, freq, start, stop):
    first, last = measure.whole_cycles(start, stop, 1 / freq, "gain window")
    (out_amplitude,) = measure.tone_amplitudes(time, output, first, last, [freq], "v(rfout)")
    (emf_amplitude,) = measure.tone_amplitudes(time, emf, first, last, [freq], "v(emf)")
    # The EMF is twice the available voltage across a matched 50 ohm load
    return measure.ratio_db(2 * out_amplitude, emf_amplitude, "gain")


def gain_track(time, output, emf, freq, start, stop):
    """Transducer gain in dB over whole-cycle windows of about WINDOW, every
    STEP from start, with the time at each window's end."""
    track = []
    left = start
    while left + WINDOW <= stop + 1e-15:
        _, last = measure.whole_cycles(left, left + WINDOW, 1 / freq, "settling window")
        track.append((last, window_gain(time, output, emf, freq, left, left + WINDOW)))
        left += STEP
    return track


def settling_time(track, final, switch):
    """Time from the switch to the end of the last window more than
    TOLERANCE from final; 0 if none is."""
    late = [end for end, gain in track if abs(gain - final) > TOLERANCE]
    if not late:
        return 0.0
    if late[-1] >= track[-1][0]:
        raise measure.MeasureError("the gain has not settled by the end of the run")
    return late[-1] - switch


def evaluate(folder):
    params = measure.read_params(folder / "params.txt", ["band_ghz", "t_switch", "t_stop"])
    time, (output, emf) = measure.read_transient(folder / "fn.txt", 2)
    freq = measure.positive(params["band_ghz"], "band_ghz") * 1e9
    switch, stop = params["t_switch"], params["t_stop"]
    if stop - switch <= SETTLED + 2 * WINDOW:
        raise measure.MeasureError("the run is too short to settle")

    # The settled window's halves must agree, or the run ended while moving
    halves = [window_gain(time, output, emf, freq, first, first + SETTLED / 2)
              for first in (stop - SETTLED, stop - SETTLED / 2)]
    if abs(halves[1] - halves[0]) > DRIFT:
        raise measure.MeasureError(f"the gain still moves {halves[1] - halves[0]:+.3f} dB "
                                   f"in the last {SETTLED * 1e9:.0f} ns")
    final = window_gain(time, output, emf, freq, stop - SETTLED, stop)

    track = gain_track(time, output, emf, freq, switch, stop - SETTLED)
    return {"settled_gain_db": final, "settling_ns": 1e9 * settling_time(track, final, switch)}


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
