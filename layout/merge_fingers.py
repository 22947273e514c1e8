#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py  Extracted netlist with parallel MOS fingers merged
# ==============================================================================
# Magic gives one device per finger, which makes a transient of the whole
# amplifier about nine times slower. Fingers that share model, size, gate,
# bulk and the same pair of diffusion nets become one device with ng fingers.
# Junction areas and perimeters are summed at the net they belong to, and
# every other line (resistors, the kit's capacitors) is kept.
#
# The kit divides the outer fringe cfrw by ng, so a merged device keeps only
# 1/ng of the gate fringe that its one-finger devices carried. The rest is put
# back as a gate-to-drain and a gate-to-source capacitor, read from the kit's
# cfrw for each model.

import os
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION   = ("ad", "as", "pd", "ps")
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER     = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")

# Coupling capacitors under SMALL go to ground at both ends, and each net's
# ground capacitors become one. Magic gives the drawn detector pair and bias
# some hundreds of attofarad couplings that tripled the time of every bench
# and moved no figure that make fringe-compare reads.
GROUND     = "vss"
SMALL      = 0.1e-15

# Kit parameter file and model card of each MOS, for cfrw. The thick-oxide
# cards scale cfrw by pre_layout as well, so they are not read.
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CARDS      = {
    "sg13_lv_nmos": ("sg13g2_moslv_parm.lib", "sg13g2_lv_nmos_psp"),
    "sg13_lv_pmos": ("sg13g2_moslv_parm.lib", "sg13g2_lv_pmos_psp"),
}
CFRW       = re.compile(r"\bcfrw\s*=\s*'\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*/\s*ng\s*'")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def si(number, unit):
    return f"{number / SCALE[unit]:.6g}{unit}"


# ------------------------------------------------------------------------------
# Kit fringe
# ------------------------------------------------------------------------------
def card_fringe(text, card, where):
    """cfrw of one model card at ng = 1, in F for each um of gate width.

    PSP takes each finger's fringe as cfrw times its width in um and adds up
    the fingers, so a device carries cfrw(ng) * w in all.
    """
    start = re.search(rf"^\.model\s+{re.escape(card)}\s", text, re.MULTILINE)
    if not start:
        raise NetlistError(f"{where}: no model card {card}")
    end = re.search(r"^\.model\s", text[start.end():], re.MULTILINE)
    body = text[start.end():start.end() + end.start()] if end else text[start.end():]
    found = CFRW.findall(body)
    if len(found) != 1:
        raise NetlistError(f"{where}: {card} has no cfrw of the form 'value / ng'")
    return float(found[0])


def kit_fringe(folder=KIT_MODELS):
    """cfrw at ng = 1 of every MOS model, read from the kit's parameter files."""
    fringe = {}
    texts = {}
    for model, (name, card) in CARDS.items():
        path = Path(folder) / name
        if name not in texts:
            try:
                texts[name] = path.read_text(encoding="utf-8", errors="replace")
            except OSError as error:
                raise NetlistError(f"cannot read the kit's {path}: {error}")
        fringe[model] = card_fringe(texts[name], card, path)
    return fringe


def restored(name, model, gate, drain, source, width, count, fringe):
    """Capacitor lines for the fringe that ng = count drops on each side."""
    if model not in fringe:
        raise NetlistError(f"{name}: no cfrw known for {model}")
    farads = fringe[model] * width * 1e6 * (1.0 - 1.0 / count)
    if count == 1 or farads <= 0:
        return []
    return [f"CFD{name[2:]} {gate} {drain} {farads:.6g}",
            f"CFS{name[2:]} {gate} {source} {farads:.6g}"]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def mos_finger(number, words):
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    drain, gate, source, bulk, model = words[1:6]
    params = {}
    for word in words[6:]:
        name, sign, text = word.partition("=")
        if not sign or not name or not text:
            raise NetlistError(f"line {number}: cannot read parameter '{word}'")
        params[name.lower()] = text
    missing = [name for name in ("w", "l") + JUNCTION if name not in params]
    if missing:
        raise NetlistError(f"line {number}: {words[0]} has no {', '.join(missing)}")
    if "ng" in params or "m" in params:
        raise NetlistError(f"line {number}: {words[0]} already has ng or m")
    junction = {name: value(params.pop(name), f"line {number}") for name in JUNCTION}
    value(params["w"], f"line {number}")
    value(params["l"], f"line {number}")
    return drain, gate, source, bulk, model, params, junction


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
class Group:
    def __init__(self, drain, source):
        self.count = 0
        self.drains = {drain: 0, source: 0}
        self.area = {drain: 0.0, source: 0.0}
        self.perimeter = {drain: 0.0, source: 0.0}

    def add(self, drain, source, junction):
        self.count += 1
        self.drains[drain] += 1
        self.area[drain] += junction["ad"]
        self.area[source] += junction["as"]
        self.perimeter[drain] += junction["pd"]
        self.perimeter[source] += junction["ps"]


def merged_lines(name, key, group, fringe):
    model, gate, bulk, nets, params = key
    params = dict(params)
    # The net that most fingers call drain stays the drain, by name on a tie
    nets = sorted(nets, key=lambda net: (-group.drains[net], net))
    drain, source = nets[0], nets[-1]
    width = value(params["w"], name) * group.count
    rest = " ".join(f"{k}={v}" for k, v in params.items() if k not in ("w", "l"))
    area_d, area_s = group.area[drain], group.area[source]
    perimeter_d, perimeter_s = group.perimeter[drain], group.perimeter[source]
    if drain == source:
        area_d = area_s = area_d / 2
        perimeter_d = perimeter_s = perimeter_d / 2
    line = (f"{name} {drain} {gate} {source} {bulk} {model} w={si(width, 'u')} l={params['l']} "
            f"ng={group.count} ad={si(area_d, 'p')} as={si(area_s, 'p')} "
            f"pd={si(perimeter_d, 'u')} ps={si(perimeter_s, 'u')}")
    lines = [f"{line} {rest}".rstrip()]
    if fringe is not None:
        lines += restored(name, model, gate, drain, source, width, group.count, fringe)
    return lines


# ------------------------------------------------------------------------------
# Wiring capacitance
# ------------------------------------------------------------------------------
def wiring_lines(capacitors):
    """Capacitor lines with small couplings moved to ground and one ground
    capacitor for each net. capacitors holds (number, words) of C lines."""
    kept, grounded, order = [], {}, []

    def to_ground(net, farads):
        if net == GROUND:
            return
        if net not in grounded:
            grounded[net] = 0.0
            order.append(net)
        grounded[net] += farads

    for number, words in capacitors:
        if len(words) != 4:
            raise NetlistError(f"line {number}: cannot read capacitor '{' '.join(words)}'")
        name, first, second, text = words
        farads = value(text, f"line {number}")
        if farads < 0:
            raise NetlistError(f"line {number}: {name} is negative")
        if GROUND in (first, second):
            to_ground(second if first == GROUND else first, farads)
        elif farads < SMALL:
            to_ground(first, farads)
            to_ground(second, farads)
        else:
            kept.append(f"{name} {first} {second} {text}")
    return kept + [f"CG{index} {net} {GROUND} {grounded[net]:.6g}" for index, net in enumerate(order)]


def merge(text, fringe=None):
    """Merged netlist, its finger and device counts. With fringe (from
    kit_fringe) the outer fringe that merging drops is added back."""
    output = []
    groups = {}
    order = []
    capacitors = []
    inside = None
    fingers = devices = 0

    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside {inside}")
            inside = words[1] if len(words) > 1 else "?"
            groups, order, capacitors = {}, [], []
            output.append(line)
            continue
        if keyword == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            for index, key in enumerate(order):
                output += merged_lines(f"XM{index}", key, groups[key], fringe)
            output += wiring_lines(capacitors)
            devices += len(order)
            inside = None
            output.append(line)
            continue

        if inside and keyword.startswith("c"):
            capacitors.append((number, words))
            continue

        finger = mos_finger(number, words) if keyword.startswith("x") else None
        if finger is None:
            output.append(line)
            continue
        if not inside:
            raise NetlistError(f"line {number}: device outside a subcircuit")
        drain, gate, source, bulk, model, params, junction = finger
        key = (model, gate, bulk, frozenset((drain, source)), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = Group(drain, source)
            order.append(key)
        groups[key].add(drain, source, junction)
        fingers += 1

    if inside:
        raise NetlistError(f"subcircuit {inside} has no .ends")
    if not fingers:
        raise NetlistError("no MOS device found")
    return "\n".join(output) + "\n", fingers, devices


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    # --kit-fringe keeps only what the kit's ng scaling leaves, for the kit-ng bound
    kit_only = "--kit-fringe" in argv[1:]
    files = [word for word in argv[1:] if word != "--kit-fringe"]
    if len(files) != 2:
        print("usage: merge_fingers.py [--kit-fringe] EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(files[0]), Path(files[1])
    try:
        try:
            text = source.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read {source}: {error}")
        merged, fingers, devices = merge(text, None if kit_only else kit_fringe())
    except NetlistError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* parallel fingers merged by layout/merge_fingers.py from {source.name},\n"
    header += f"* couplings under {SMALL * 1e15:g} fF moved to ground at both ends,\n"
    header += ("* with the kit's own ng scaling of the gate fringe\n" if kit_only else
               "* with the outer gate fringe of the kit's cfrw that merging drops added back\n")
    target.write_text(header + merged, encoding="utf-8")
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
