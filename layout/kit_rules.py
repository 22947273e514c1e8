#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py  Latch-up and wide-line space rules on a GDS
# ==============================================================================

import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# ------------------------------------------------------------------------------
# Rule values (um)
# ------------------------------------------------------------------------------
LU_B_DISTANCE = 20.0

# A 512-gon disk stays within 1 nm of the circle at 20 um. Beyond twice the
# limit a 128-gon is used and the distance is given to 0.05 %.
FINE_VERTICES = 512
COARSE_VERTICES = 128
COARSE_ERROR = 5e-4

# A pair is looked for out to this many times the required space, so the
# margin is known for neighbours that pass the rule.
SEARCH_FACTOR = 10

# name       layer        width   run     space
WIDE_RULES = [
    ("m1_e",   "Metal1",     0.30,   1.0,   0.22),
    ("m1_f",   "Metal1",    10.0,   10.0,   0.60),
    ("m2_e",   "Metal2",     0.39,   1.0,   0.24),
    ("m2_f",   "Metal2",    10.0,   10.0,   0.60),
    ("m3_e",   "Metal3",     0.39,   1.0,   0.24),
    ("m3_f",   "Metal3",    10.0,   10.0,   0.60),
    ("m4_e",   "Metal4",     0.39,   1.0,   0.24),
    ("m4_f",   "Metal4",    10.0,   10.0,   0.60),
    ("m5_e",   "Metal5",     0.39,   1.0,   0.24),
    ("m5_f",   "Metal5",    10.0,   10.0,   0.60),
    ("tm2_br", "TopMetal2",  5.0,   50.0,   5.0),
]

METALS = list(dict.fromkeys(layer for _, layer, _, _, _ in WIDE_RULES))

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def report(name, value):
    if isinstance(value, float):
        print(f"{name} = {value:.3f}")
    else:
        print(f"{name} = {value}")


def note(text):
    print(f"kit_rules: {text}")


# ------------------------------------------------------------------------------
# Layout loading
# ------------------------------------------------------------------------------
def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise RuleError(f"{path} does not start with a GDSII header record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot parse {path}: {error}")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} must have exactly one top cell, has {len(tops)} ({names})")
    return layout, tops[0]


def require_layers(shapes):
    if shapes["Activ"].is_empty():
        raise RuleError("layer Activ (1/0) is absent, LU.b would have nothing to check")
    if all(shapes[layer].is_empty() for layer in METALS):
        raise RuleError("no shapes on Metal1 to Metal5 or TopMetal2, "
                        "the wide-line space rules would have nothing to check")


def regions(layout, top):
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        if index is None:
            shapes[name] = db.Region()
        else:
            shapes[name] = db.Region(top.begin_shapes_rec(index))
            shapes[name].merge()
    return shapes


# ------------------------------------------------------------------------------
# LU.b: N+ Activ in PWell within 20 um of a contacted substrate tie
# ------------------------------------------------------------------------------
# The ties are grown by a 512-gon disk and taken from the N+ area, and the
# greatest distance is found by bisection on the radius. Plain sizing would
# grow a rectangle's corners too far, so a tie on a diagonal would pass.
def disk(radius, vertices):
    points = []
    for k in range(vertices):
        angle = 2 * math.pi * k / vertices
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius, vertices):
    # Built from its pieces, because Region.minkowski_sum is some 30 times
    # slower on ring-shaped ties.
    circle = disk(radius, vertices)
    grown = ties + ties.edges().extended(0, 0, radius, radius, False)
    for polygon in ties.each():
        for point in polygon.each_point_hull():
            grown.insert(circle.moved(point.x, point.y))
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                grown.insert(circle.moved(point.x, point.y))
    return grown.merged()


def uncovered(n_plus, ties, radius, vertices=FINE_VERTICES):
    return n_plus - reach(ties, radius, vertices)


def check_latchup(shapes, dbu):
    # A tie must hold a contact, which the kit's own LU.b check does not ask.
    outside_pwell = shapes["NWell"] + shapes["PWell.block"]
    n_plus = shapes["Activ"] - (shapes["pSD"] + shapes["nSD.block"]) - outside_pwell
    ties = ((shapes["Activ"] & shapes["pSD"]) - outside_pwell).interacting(shapes["Cont"])
    n_plus.merge()
    ties.merge()

    report("lu_b_n_plus_regions", n_plus.count())
    report("lu_b_ties", ties.count())
    if n_plus.is_empty():
        note("LU.b has no N+ Activ outside NWell, so no margin is given")
        report("lu_b_violations", 0)
        return
    if ties.is_empty():
        note("LU.b has no contacted substrate tie, so no margin is given")
        report("lu_b_violations", n_plus.count())
        return

    # Violations at the rule distance
    limit = round(LU_B_DISTANCE / dbu)
    failing = n_plus.interacting(uncovered(n_plus, ties, limit))
    violations = failing.count()

    # Greatest distance by bisection, in database units
    pending, vertices, tolerance = n_plus, FINE_VERTICES, 0
    low, high = -1, limit
    if violations:
        pending, low, high = failing, limit, 2 * limit
        if not uncovered(pending, ties, high).is_empty():
            vertices, tolerance = COARSE_VERTICES, COARSE_ERROR
            while not uncovered(pending, ties, high, vertices).is_empty():
                low, high = high, 2 * high
    while high - low > max(1, high * tolerance):
        middle = (low + high) // 2
        if uncovered(pending, ties, middle, vertices).is_empty():
            high = middle
        else:
            low = middle

    distance = high * dbu
    margin = LU_B_DISTANCE - distance
    report("lu_b_violations", violations)
    report("lu_b_max_distance_um", distance)
    report("lu_b_margin_um", margin)


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------
# A projection space check with a least parallel run is made on the whole
# layer, and only edge pairs that run along the wide part of a line (the layer
# shrunk and regrown by half the width limit) are kept. Checking the layer
# against its own wide part instead misses two wide lines facing each other,
# because their coincident edges shield each other.
def projected_overlap(edge, onto):
    length = onto.length()
    if length == 0:
        return 0.0
    ux, uy = onto.dx() / length, onto.dy() / length
    t1 = (edge.p1.x - onto.p1.x) * ux + (edge.p1.y - onto.p1.y) * uy
    t2 = (edge.p2.x - onto.p1.x) * ux + (edge.p2.y - onto.p1.y) * uy
    return min(max(t1, t2), length) - max(min(t1, t2), 0.0)


def along_wide_part(pair, wide_edges, run):
    for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges(side) & wide_edges).each():
            if projected_overlap(part, other) >= run:
                return True
    return False


def check_wide_rule(metal, width, run, space, dbu):
    half = round(width / dbu) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    run_dbu = round(run / dbu) + 1
    window = round(SEARCH_FACTOR * space / dbu)
    candidates = metal.space_check(window, False, db.Metrics.Projection,
                                   None, run_dbu, None)
    wide_edges = wide.edges()
    return [pair for pair in candidates.each()
            if along_wide_part(pair, wide_edges, run_dbu)]


def check_wide_space(shapes, dbu):
    for layer in METALS:
        if shapes[layer].is_empty():
            note(f"{layer} has no shapes, its wide-line rules are not applied")

    least = None
    total = 0
    for name, layer, width, run, space in WIDE_RULES:
        prefix = f"wide_space_{name}"
        pairs = check_wide_rule(shapes[layer], width, run, space, dbu)
        required = round(space / dbu)
        markers = db.Region()
        for pair in pairs:
            if pair.distance() < required:
                markers.insert(pair.polygon(1))
        violations = markers.merged().count()
        total += violations

        report(f"{prefix}_pairs", len(pairs))
        report(f"{prefix}_violations", violations)
        if pairs:
            margin = (min(pair.distance() for pair in pairs) - required) * dbu
            report(f"{prefix}_margin_um", margin)
            least = margin if least is None else min(least, margin)

    report("wide_space_violations", total)
    if least is None:
        note(f"no wide-line pair within {SEARCH_FACTOR} times its required space, "
             "so no margin is given")
    else:
        report("wide_space_margin_um", least)


# ------------------------------------------------------------------------------
# Netlist of the same cell
# ------------------------------------------------------------------------------
# The GDS must be the layout of the netlist being signed off: its top cell is
# a subcircuit there, and the port labels of the top cell are its ports.
def subcircuit_ports(path, name):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"cannot read netlist {path}: {error}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return {word for word in words[2:] if "=" not in word}
    raise RuleError(f"netlist {path} has no subcircuit {name}")


def port_labels(top):
    labels = set()
    for index in top.layout().layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    return labels


def check_netlist(path, top):
    ports = subcircuit_ports(path, top.name)
    labels = port_labels(top)
    if ports != labels:
        missing = ", ".join(sorted(ports - labels)) or "none"
        extra = ", ".join(sorted(labels - ports)) or "none"
        raise RuleError(f"labels of {top.name} differ from its netlist ports "
                        f"(unlabelled: {missing}; not ports: {extra})")
    note(f"the {len(ports)} port labels of {top.name} are the ports of its netlist")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    arguments = argv[1:]
    netlist = None
    if len(arguments) == 3 and arguments[1] == "--netlist":
        netlist = arguments[2]
        arguments = arguments[:1]
    if len(arguments) != 1:
        print("usage: kit_rules.py FILE.gds [--netlist FILE.spice]", file=sys.stderr)
        return 2
    try:
        layout, top = load(arguments[0])
        note(f"top cell {top.name}, database unit {layout.dbu} um")
        if netlist is not None:
            check_netlist(netlist, top)
        shapes = regions(layout, top)
        require_layers(shapes)
        check_latchup(shapes, layout.dbu)
        check_wide_space(shapes, layout.dbu)
    except RuleError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
