#!/usr/bin/env python3
# ==============================================================================
# limit_parts.py  Parts trimmed to the gain limits, and their readings
# ==============================================================================

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import detector_post  # noqa: E402
import measure  # noqa: E402
import tank_post  # noqa: E402
from measure import MeasureError  # noqa: E402

SPARAM    = ROOT / "benches" / "sparam.sp"
DETECTOR  = ROOT / "benches" / "detector.sp"
TANK      = ROOT / "benches" / "tank.sp"
INDUCTOR  = ROOT / "spice" / "ind_q10.sp"
STIMULUS  = ROOT / "benches" / "stimulus.inc"
TONE_DBM  = -25
SECONDS   = 900

# S21 range of each part in dB
PARTS = {
    "inside_upper": (19.8, 20.0),
    "raised":       (20.0, 20.5),
    "inside_lower": (8.0, 8.2),
    "lowered":      (7.5, 8.0),
}

# Trim path
# Below 0 the trim sets Lt's Q to 10^(1 + trim), so 0 is the product. From
# 0 to CENTRE_TRIM Lt moves linearly, at a Q of 10, from its own inductance
# to the one that puts the tank peak at the band centre, because a tank a
# few percent off centre caps the impedance there near omega Lt / (2 delta)
# whatever the Q. From CENTRE_TRIM to Q_TRIM the Q rises to 1000, and from
# Q_TRIM the switches that are on in the band widen linearly up to
# SWITCH_MAX, since their on-resistance is then the main loss of the tank.
# The tank's own resistors, RL and the one in series with the fixed
# capacitor, lengthen with them up to RESISTOR_MAX, because in the 5.8 GHz
# state no switch is on and those two carry the loss that is left.
TRIM_LOW    = -1.5
CENTRE_TRIM = 1.0
Q_TRIM      = 3.0
TRIM_HIGH   = 4.0
SWITCH_MAX  = 4.0
RESISTOR_MAX = 10.0
MAX_RUNS    = 24

S21_LINE = re.compile(r"^\s*s21_db\s*=\s*(\S+)\s*$", re.M)


def knob(trim, centred):
    """Lt's Q, Lt against its own inductance and the width of the switches
    that are on against their own, at a trim setting. centred is the
    inductance ratio that puts the tank peak at the band centre."""
    if not TRIM_LOW <= trim <= TRIM_HIGH:
        raise MeasureError(f"trim {trim:g} lies outside {TRIM_LOW:g} to {TRIM_HIGH:g}")
    if not centred > 0:
        raise MeasureError(f"centring ratio {centred:g} is not positive")
    if trim <= 0:
        return 10 ** (1 + trim), 1.0, 1.0
    if trim <= CENTRE_TRIM:
        return 10.0, 1 + trim / CENTRE_TRIM * (centred - 1), 1.0
    if trim <= Q_TRIM:
        return 10 ** (1 + (trim - CENTRE_TRIM) / (Q_TRIM - CENTRE_TRIM) * 2), centred, 1.0
    share = (trim - Q_TRIM) / (TRIM_HIGH - Q_TRIM)
    return 1000.0, centred, 1 + share * (SWITCH_MAX - 1)


def pin_term(s11):
    """20 log10 abs(1 + S11) in dB, the input pin voltage over the incident wave."""
    if not abs(s11) < 1:
        raise MeasureError(f"|S11| is {abs(s11):.6g}, a passive input needs less than 1")
    return 20 * math.log10(abs(1 + s11))


def compression(s21_db, pin_db, pins_db):
    """Small-signal pin voltage ratio, S21 less the input pin term, less the
    pin voltage ratio read at the tone. Positive when the tone compresses."""
    for value, what in ((s21_db, "S21"), (pin_db, "pin term"), (pins_db, "pin ratio at the tone")):
        if not math.isfinite(value):
            raise MeasureError(f"{what} is {value}")
    return s21_db - pin_db - pins_db


def centring(peak_ghz, band_ghz):
    """Inductance ratio that moves the tank peak from peak_ghz to band_ghz."""
    measure.positive(peak_ghz, "tank peak")
    measure.positive(band_ghz, "band centre")
    return (peak_ghz / band_ghz) ** 2


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(evaluate, low, high, known, max_runs=MAX_RUNS):
    """Bisection on the trim for S21 in [low, high].

    evaluate(trim) gives S21 in dB. known maps the trims already run to their
    S21 and is extended, so that searches of one band and corner share runs.
    Returns (trim, s21). Fails when the ends do not reach the range, when
    S21 does not rise with the trim, or after max_runs new runs.
    """
    if not low < high:
        raise MeasureError(f"empty S21 range {low:g} to {high:g} dB")
    runs = 0

    def value(trim):
        nonlocal runs
        if trim not in known:
            if runs >= max_runs:
                raise MeasureError(f"no trim found for S21 of {low:g} to {high:g} dB in {max_runs} runs")
            runs += 1
            known[trim] = evaluate(trim)
        return known[trim]

    bottom, top = value(TRIM_LOW), value(TRIM_HIGH)
    if not bottom < low:
        raise MeasureError(f"S21 is {bottom:.3f} dB at the least trim, not under {low:g} dB")
    if not top >= low:
        raise MeasureError(f"S21 is {top:.3f} dB at the greatest trim, under {low:g} dB")

    while True:
        below = max(trim for trim, s21 in known.items() if s21 < low)
        above = min((trim for trim, s21 in known.items() if s21 > high), default=math.inf)
        if below > above:
            raise MeasureError(f"S21 falls as the trim rises from {above:g} to {below:g}")
        inside = sorted(trim for trim, s21 in known.items() if low <= s21 <= high and below < trim < above)
        if inside:
            return inside[0], known[inside[0]]
        value((below + above) / 2)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def scaled_instance(netlist, cell, name, keys, scale):
    """The netlist with the values keys of instance name of cell multiplied by scale."""
    lines = netlist.splitlines()
    inside, found = False, []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == name.lower():
            found.append(index)
    if len(found) != 1:
        raise MeasureError(f"{cell} holds {len(found)} instances named {name}, expected one")

    # Continuation lines of the instance carry the rest of its values
    end = found[0] + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    text = "\n".join(lines[found[0]:end])
    for key in keys:
        match = re.search(rf"\b{key}=(\S+)", text, re.I)
        if not match:
            raise MeasureError(f"{cell} {name} has no {key}")
        value = blocks.spice_number(match.group(1), f"{cell} {name} {key}") * scale
        text = text[:match.start()] + f"{key}={value:.6g}" + text[match.end():]
    lines[found[0]:end] = text.split("\n")
    return "\n".join(lines) + "\n"


def resistor_scale(switch_scale):
    """Length scale of the tank's resistors that goes with a switch scale."""
    return 1 + (switch_scale - 1) * (RESISTOR_MAX - 1) / (SWITCH_MAX - 1)


def tank_resistors(netlist):
    """Names of the rppd resistors of lna_core on the tank, or in series
    with a capacitor from the tank."""
    _, body = blocks.subcircuit(netlist, "lna_core")
    parts = blocks.instances(body)
    plates = {"tank"} | {node for part in parts if part.model == "cap_cmim" and "tank" in part.nodes[:2]
                         for node in part.nodes[:2]}
    found = [part.name for part in parts if part.model == "rppd" and plates & set(part.nodes[:2])]
    if not found:
        raise MeasureError("lna_core has no rppd on its tank")
    return found


def widened_netlist(netlist, band_ghz, scale):
    """The netlist with the switches that are on in the band widened by
    scale, their junctions with them, and the tank's resistors lengthened
    by the matching resistor scale. The fingers keep their count."""
    if scale == 1.0:
        return netlist
    if band_ghz not in blocks.BAND_CODES:
        raise MeasureError(f"band_ghz {band_ghz:g} is not a band centre")
    core = blocks.find_core(netlist)
    code = blocks.BAND_CODES[band_ghz]
    for index, switch in enumerate(core.switches):
        if code[2 - index]:
            netlist = scaled_instance(netlist, "lna_core", switch, ["w", "ad", "as", "pd", "ps"], scale)
    for resistor in tank_resistors(netlist):
        netlist = scaled_instance(netlist, "lna_core", resistor, ["l"], resistor_scale(scale))
    return netlist


def bench_deck(template, header, netlist, top, params):
    """A bench deck of the project run on the given netlist, with params
    set after every definition of the deck."""
    text = measure.read_text(template)
    swaps = {
        ".include spice/ind_q10.sp":   f".include {INDUCTOR}",
        ".include spice/lna_top.sp":   f".include {top}",
        ".include benches/stimulus.inc": f".include {STIMULUS}",
    }
    for old, new in swaps.items():
        if text.count(old) != 1:
            raise MeasureError(f"{Path(template).name} does not hold '{old}' once")
        text = text.replace(old, new)

    title, _, rest = text.partition("\n")
    settings = "\n".join(f".param {name} = {value}" for name, value in params.items())
    if rest.count("\n.control") != 1:
        raise MeasureError(f"{Path(template).name} has no single .control block")
    rest = rest.replace("\n.control", f"\n{settings}\n\n.control")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


class Bench:
    """Runs of one band at one corner on one netlist, in folder."""

    def __init__(self, folder, header, netlist, band_ghz):
        self.folder = Path(folder)
        self.header = header
        self.netlist = measure.read_text(netlist)
        self.band_ghz = band_ghz
        self.top = self.folder / "lna_top_cells_dropped.sp"
        self.top.parent.mkdir(parents=True, exist_ok=True)
        self.top.write_text(blocks.top_without_cells())
        self.known = {}
        self.pin_terms = {}
        self.runs = 0
        self.peak_ghz = None

    def deck(self, template, params, switch_scale=1.0):
        netlist = self.folder / f"cells_switch_{switch_scale:.6f}.spice"
        netlist.write_text(widened_netlist(self.netlist, self.band_ghz, switch_scale))
        return bench_deck(template, self.header, netlist, self.top, {"band_ghz": f"{self.band_ghz:.6g}", **params})

    def centred(self):
        """Inductance ratio that centres the tank, from one tank run of the product."""
        if self.peak_ghz is None:
            place = blocks.run_deck(self.folder, "tank", self.deck(TANK, {}), ["tank.txt", "params.txt"], SECONDS)
            self.peak_ghz = tank_post.evaluate(place)["centre_ghz"]
        return centring(self.peak_ghz, self.band_ghz)

    def trimmed(self, template, trim, extra):
        tank_q, tank_scale, switch_scale = knob(trim, self.centred())
        params = {"tank_q": f"{tank_q:.8g}", "tank_scale": f"{tank_scale:.8g}", **extra}
        return self.deck(template, params, switch_scale)

    def s21(self, trim):
        self.runs += 1
        name = f"sparam_{self.runs:02d}"
        place = blocks.run_deck(self.folder, name, self.trimmed(SPARAM, trim, {}), ["s11.txt"], SECONDS)
        found = S21_LINE.findall(measure.read_text(place / f"{name}.log"))
        if len(found) != 1:
            raise MeasureError(f"{name}: {len(found)} s21_db lines in its log")
        freq, (s11,) = measure.read_sweep(place / "s11.txt", 1)
        if len(freq) != 1 or not math.isclose(freq[0], self.band_ghz * 1e9, rel_tol=1e-6):
            raise MeasureError(f"{name}: s11.txt does not hold the one point at {self.band_ghz:g} GHz")
        self.pin_terms[trim] = pin_term(complex(s11[0]))
        return measure.parse_number(found[0], f"{name} s21_db")

    def part(self, name):
        low, high = PARTS[name]
        return search(self.s21, low, high, self.known)

    def reading(self, name, trim, rf_dbm=TONE_DBM):
        """Figures of the detector bench at rf_dbm for the part at trim."""
        deck = self.trimmed(DETECTOR, trim, {"rf_dbm": f"{rf_dbm:g}"})
        place = blocks.run_deck(self.folder, f"detector_{name}", deck, ["det.txt", "params.txt"], SECONDS)
        return detector_post.evaluate(place)

    def figures(self, name, trim, s21):
        """Knob, S21, reading and compression at the tone of one part."""
        tank_q, tank_scale, switch_scale = knob(trim, self.centred())
        reading = self.reading(name, trim)
        pin_db = self.pin_terms[trim]
        return {
            f"{name}_trim":         trim,
            f"{name}_tank_q":       tank_q,
            f"{name}_tank_scale":   tank_scale,
            f"{name}_switch_scale": switch_scale,
            f"{name}_s21_db":       s21,
            f"{name}_raw_db":       reading["raw_db"],
            f"{name}_din_mv":       reading["din_mv"],
            f"{name}_dout_mv":      reading["dout_mv"],
            f"{name}_pin_term_db":  pin_db,
            f"{name}_pins_db":      reading["pins_db"],
            f"{name}_compression_db": compression(s21, pin_db, reading["pins_db"]),
        }


# ------------------------------------------------------------------------------
# Command bench: the four parts of one band at one corner
# ------------------------------------------------------------------------------

def evaluate(folder):
    header, netlist = blocks.simulation_files()
    band_ghz = blocks.setting("BAND_GHZ")
    if band_ghz not in blocks.BANDS_GHZ:
        raise MeasureError(f"band_ghz {band_ghz:g} is not a band centre")
    bench = Bench(folder, header, netlist, band_ghz)

    trims = {name: bench.part(name) for name in PARTS}
    figures = {"tank_peak_ghz": bench.peak_ghz}
    for name, (trim, s21) in trims.items():
        figures.update(bench.figures(name, trim, s21))
    figures["sparam_runs"] = bench.runs
    return figures


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
