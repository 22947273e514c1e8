# ==============================================================================
# blocks.py  Block simulations that feed the amplifier model
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import lna_model  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS       = ROOT / "model" / "decks"
TOP         = ROOT / "spice" / "lna_top.sp"
INDUCTOR    = ROOT / "spice" / "ind_q10.sp"
STIMULUS    = ROOT / "benches" / "stimulus.inc"
CELLS       = ("lna_core", "lna_bias", "out_buffer", "det_pair")
BANDS_GHZ   = (2.3, 2.5, 3.5, 5.8)
RUN_SECONDS = 120
PROBE_OHM   = 1e9

# Thermometer code of each band, EN2 EN1 EN0 as in the stimulus
BAND_CODES = {2.3: (1, 1, 1), 2.5: (0, 1, 1), 3.5: (0, 0, 1), 5.8: (0, 0, 0)}

# PSP operating-point values read from each cascode device
DEVICE_VALUES = ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol",
                 "cjs", "cjd", "sid")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def spice_number(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"{where}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"continuation line with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def subcircuit(text, name):
    """Ports and element lines of one .subckt in a netlist."""
    body, ports, inside = [], None, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    if ports is None:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    raise MeasureError(f"subcircuit {name} has no .ends")


def instances(lines):
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        plain = [word.lower() for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(plain) < 2:
            raise MeasureError(f"cannot read instance '{line}'")
        found.append(Instance(words[0].lower(), plain[:-1], plain[-1], params))
    return found


def capacitors(lines):
    """Plain C elements, as (node, node, farad)."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise MeasureError(f"cannot read capacitor '{line}'")
            found.append((words[1].lower(), words[2].lower(), spice_number(words[3], words[0])))
    return found


# ------------------------------------------------------------------------------
# Core structure
# ------------------------------------------------------------------------------

@dataclass
class Core:
    m1: str
    m2: str
    casc: str            # net between M1 and M2
    switches: list       # instance name of the switch on each enable
    branch_nodes: list   # node between each branch capacitor and its switch
    wiring: list         # extracted (node, node, farad)


def find_core(netlist_text):
    """M1, M2, the switches and branch nodes of lna_core, found by connection."""
    ports, body = subcircuit(netlist_text, "lna_core")
    for port in ("gate", "deg", "tank", "vcas", "decap", "en0", "en1", "en2", "vss"):
        if port not in ports:
            raise MeasureError(f"lna_core has no port {port}")
    parts = instances(body)
    nmos = [part for part in parts if part.model == "sg13_lv_nmos"]

    def single(devices, what):
        if len(devices) != 1:
            raise MeasureError(f"lna_core holds {len(devices)} {what}, expected one")
        return devices[0].name

    m1 = single([d for d in nmos if d.nodes[1] == "gate"], "devices gated by gate (M1)")
    m2 = single([d for d in nmos if d.nodes[1] == "vcas"], "devices gated by vcas (M2)")
    m1_nodes = next(d.nodes for d in nmos if d.name == m1)
    m2_nodes = next(d.nodes for d in nmos if d.name == m2)
    if "deg" not in (m1_nodes[0], m1_nodes[2]):
        raise MeasureError("M1 has no terminal on deg")
    casc = m1_nodes[2] if m1_nodes[0] == "deg" else m1_nodes[0]
    if casc not in (m2_nodes[0], m2_nodes[2]) or "tank" not in (m2_nodes[0], m2_nodes[2]):
        raise MeasureError("M2 does not join M1's drain to the tank")

    # Branch k: a cap_cmim from the tank to a switch drain whose gate feed
    # comes through an rhigh from en<k>
    branch_caps = [c for c in parts if c.model == "cap_cmim" and "tank" in c.nodes[:2]]
    switches, branch_nodes = [], []
    for index in range(3):
        enable = f"en{index}"
        feeds = [r.nodes[1] if r.nodes[0] == enable else r.nodes[0]
                 for r in parts if r.model == "rhigh" and enable in r.nodes[:2]]
        gated = [d for d in nmos if d.nodes[1] in feeds]
        switch = single(gated, f"switches fed from {enable}")
        device = next(d for d in nmos if d.name == switch)
        node = next((n for n in (device.nodes[0], device.nodes[2]) if n != "vss"), None)
        # a series rsil between capacitor and drain counts with the switch
        series = [r.nodes[1] if r.nodes[0] == node else r.nodes[0]
                  for r in parts if r.model == "rsil" and node in r.nodes[:2]]
        if node is not None and len(series) == 1:
            node = series[0]
        if node is None or not any(node in c.nodes[:2] for c in branch_caps):
            raise MeasureError(f"the switch fed from {enable} has no branch capacitor on the tank")
        if switch in switches:
            raise MeasureError(f"{switch} is one switch on two enables")
        switches.append(switch)
        branch_nodes.append(node)

    return Core(m1, m2, casc, switches, branch_nodes, capacitors(body))


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def top_parts():
    """Inductors and capacitors of lna_top, each as an Instance."""
    _, body = subcircuit(measure.read_text(TOP), "lna_top")
    return [part for part in instances(body)
            if part.model in ("ind_q10", "cap_cmim", "cparasitic")]


def top_defaults():
    """Parameters of the lna_top line and their defaults, such as qt."""
    for line in logical_lines(measure.read_text(TOP)):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "lna_top":
            return dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
    raise MeasureError("lna_top.sp has no .subckt lna_top")


def top_value(text, defaults):
    """A part's parameter, with the names of lna_top's parameters in an
    expression taken at their defaults."""
    if not (text.startswith("{") and text.endswith("}")):
        return text
    body = re.sub(r"\b[a-z_]\w*", lambda word: f"({defaults[word[0]]})" if word[0] in defaults else word[0],
                  text[1:-1])
    return "{" + body + "}"


def top_without_cells():
    """lna_top with its includes of the cells dropped, since the netlist holds them."""
    lines = measure.read_text(TOP).splitlines()
    kept = [line for line in lines
            if not re.match(r"^\s*\.include\s+(" + "|".join(CELLS) + r")\.sp\s*$", line, re.I)]
    if len(lines) - len(kept) != len(CELLS):
        raise MeasureError(f"lna_top should include the {len(CELLS)} cells, "
                           f"{len(lines) - len(kept)} includes found")
    return "\n".join(kept) + "\n"


# ------------------------------------------------------------------------------
# Deck running
# ------------------------------------------------------------------------------

def fill(template, values):
    text = measure.read_text(DECKS / template)
    for key, value in values.items():
        text = text.replace(f"<<{key}>>", str(value))
    left = re.findall(r"<<(\w+)>>", text)
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def run_deck(folder, name, text, outputs, seconds=RUN_SECONDS):
    """Runs one deck in its own folder and returns that folder."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (place / output).unlink(missing_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text(text)

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True,
                                text=True, timeout=seconds)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {seconds} s") from None
    log = result.stdout + result.stderr
    (place / f"{name}.log").write_text(log)

    # ngspice can exit 0 after an error in batch mode, so the log is read too.
    # A singular matrix that gmin stepping then solves is no failure.
    trouble = [line for line in log.splitlines()
               if re.search(r"\berror\b|aborted|timestep too small|iteration limit", line, re.I)]
    if result.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}), see {place / (name + '.log')}")
    for output in outputs:
        if not (place / output).is_file():
            raise MeasureError(f"{name}: ngspice wrote no {output}")
    return place


def setting(name):
    """A number that signoff passes as SIGNOFF_<name>."""
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    return measure.parse_number(value, f"SIGNOFF_{name}")


def simulation_files():
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for variable, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path:
            raise MeasureError(f"{variable} is not set")
        if not Path(path).is_file():
            raise MeasureError(f"{variable} names {path}, which does not exist")
    return header, netlist


def read_rows(path, vectors, frequencies):
    """Complex vectors of a wrdata file, one row per frequency."""
    freq, values = measure.read_sweep(path, vectors)
    if len(freq) != len(frequencies) or not all(
            math.isclose(a, b, rel_tol=1e-6) for a, b in zip(freq, frequencies)):
        raise MeasureError(f"{Path(path).name} holds frequencies {list(freq)}, "
                           f"expected {list(frequencies)}")
    return values


# ------------------------------------------------------------------------------
# Core deck
# ------------------------------------------------------------------------------

def device_lines(core):
    lines = []
    for label, device in (("m1", core.m1), ("m2", core.m2)):
        for value in DEVICE_VALUES:
            lines.append(f"let {label}_{value} = @n.xcore.{device}.nsg13_lv_nmos[{value}]")
    names = [line.split()[1] for line in lines]
    lines.append("print " + " ".join(names) + " > op.txt")
    return "\n".join(lines), names


def run_core(folder, header, netlist, core, code, frequencies, vdd):
    """Operating point, tank port and branches with the enables at code (EN2 EN1 EN0)."""
    text_lines, names = device_lines(core)
    values = {"header": header, "netlist": netlist, "operating_point": text_lines,
              "frequencies": " ".join(f"{f:.6e}" for f in frequencies)}
    for index in range(3):
        values[f"en{index}"] = f"{vdd * code[2 - index]:.4f}"
        values[f"sw{index}"] = core.branch_nodes[index]
    name = "core_" + "".join(str(bit) for bit in code)
    outputs = ["op.txt", "tank.txt", "branch0.txt", "branch1.txt", "branch2.txt"]
    place = run_deck(folder, name, fill("core.sp", values), outputs)

    tank = read_rows(place / "tank.txt", 4, frequencies)
    branch = [read_rows(place / f"branch{k}.txt", 1, frequencies)[0] for k in range(3)]
    return {"op": measure.read_params(place / "op.txt", names),
            "port": -tank[0], "ratio": tank[1:], "node": branch}


def run_buffer(folder, header, netlist, loads, frequencies):
    """Follower gain and input admittance, loaded by 50 ohm and the rfout wiring."""
    lines = [f"{part.name}  out  0  {part.model}  " +
             " ".join(f"{key}={value}" for key, value in part.params.items()) for part in loads]
    values = {"header": header, "netlist": netlist, "loads": "\n".join(lines),
              "frequencies": " ".join(f"{f:.6e}" for f in frequencies)}
    place = run_deck(folder, "buffer", fill("buffer.sp", values), ["buffer.txt"])
    current, output = read_rows(place / "buffer.txt", 2, frequencies)
    return {"input": -current, "gain": output}


def run_passives(folder, header, parts, fq_hz, frequencies, name="passives"):
    """Admittance of each top-level part at each frequency, its fq set to fq_hz."""
    lines, voltages = [], []
    defaults = top_defaults()
    for part in parts:
        params = " ".join(f"{key}={top_value(value, defaults)}" for key, value in part.params.items()
                          if key not in ("fq", "track"))
        if part.model == "ind_q10":
            params += f" fq={fq_hz:.6e} track=0"
        node = f"p_{part.name}"
        lines.append(f"i{part.name}  0  {node}  dc 0 ac 1")
        lines.append(f"r{part.name}  {node}  0  {PROBE_OHM:g}")
        lines.append(f"{part.name}  {node}  0  {part.model}  {params}")
        voltages.append(f"v({node})")
    values = {"header": header, "inductor": INDUCTOR, "parts": "\n".join(lines),
              "voltages": " ".join(voltages),
              "frequencies": " ".join(f"{f:.6e}" for f in frequencies)}
    place = run_deck(folder, name, fill("passives.sp", values), ["passives.txt"])
    found = read_rows(place / "passives.txt", len(parts), frequencies)
    return {part.name: 1 / impedance - 1 / PROBE_OHM for part, impedance in zip(parts, found)}


def run_amplifier(folder, header, netlist, band_ghz):
    """Transistor S21 of the whole amplifier, as the sparam bench takes it."""
    top = Path(folder) / "lna_top_cells_dropped.sp"
    top.parent.mkdir(parents=True, exist_ok=True)
    top.write_text(top_without_cells())
    values = {"header": header, "netlist": netlist, "inductor": INDUCTOR, "top": top,
              "stimulus": STIMULUS, "band_ghz": f"{band_ghz:.6g}"}
    place = run_deck(folder, "amplifier", fill("amplifier.sp", values), ["s21.txt"])
    (s21,) = read_rows(place / "s21.txt", 1, [band_ghz * 1e9])
    return complex(s21[0])


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

# The model joins the decap straight to M2's gate and carries no lead, so it
# is blind to the series resonance of the decap and LCAS.
GROUNDS = ("vss", "vdd", "vcas", "decap", "0")


def device(op, label):
    value = {name: op[f"{label}_{name}"] for name in DEVICE_VALUES}
    for name in ("gm", "sid", "ids"):
        measure.positive(value[name], f"{label} {name}")
    return lna_model.Device(
        gm=value["gm"], gmb=value["gmb"], gds=value["gds"],
        cgs=value["cgs"] + value["cgsol"], cgd=value["cgd"] + value["cgdol"],
        cgb=value["cgb"], csb=value["cjs"], cdb=value["cjd"],
        cgs_intrinsic=value["cgs"], sid=value["sid"])


def passive(omega, part, admittance):
    if part.model == "ind_q10":
        return lna_model.inductor_from_admittance(omega, admittance)
    return lna_model.capacitor_from_admittance(omega, admittance)


def part_admittance(model_part):
    if isinstance(model_part, lna_model.Inductor):
        return lambda omega: lna_model.inductor_admittance(omega, model_part)
    return lambda omega: lna_model.capacitor_admittance(omega, model_part)


def stage_node(net, casc):
    if net == casc:
        return "casc"
    if net in ("gate", "deg", "tank"):
        return net
    return None


def top_node(net):
    if net in lna_model.INPUT_NODES:
        return net
    if net in GROUNDS:
        return None
    raise MeasureError(f"net {net} is neither on the input side nor a ground")


def stage_model(omega, op, core, match_parts, measured):
    """Match, M1 and M2 from the block runs at one frequency."""
    parts = []
    for part in match_parts:
        value = passive(omega, part, measured[part.name])
        parts.append((top_node(part.nodes[0]), top_node(part.nodes[1]), part_admittance(value)))

    # Extracted wiring of the core on gate, deg and casc. A cap to the tank
    # is grounded in the stage and also drives the tank.
    couplings = {}
    for a, b, capacitance in core.wiring:
        ends = [stage_node(a, core.casc), stage_node(b, core.casc)]
        if "tank" in ends:
            other = ends[1 - ends.index("tank")]
            if other in (None, "tank"):
                continue
            couplings[other] = couplings.get(other, 0.0) + capacitance
            ends = [other, None]
        if ends[0] is None:
            ends.reverse()
        if ends[0] is None or ends[0] == ends[1]:
            continue
        parts.append((ends[0], ends[1], part_admittance(lna_model.Capacitor(capacitance))))

    return lna_model.Stage(device(op, "m1"), device(op, "m2"), parts, couplings)


def bank(omega, on_run, off_run, row):
    """Branch capacitors with their on and off switches, from the all-on and all-off runs."""
    found = []
    for index in range(3):
        on_cap, on_switch = lna_model.split_branch(
            omega, on_run["ratio"][index][row], on_run["node"][index][row])
        off_cap, off_switch = lna_model.split_branch(
            omega, off_run["ratio"][index][row], off_run["node"][index][row])
        found.append(lna_model.Branch(0.5 * (on_cap + off_cap), on_switch, off_switch))
    return found


def tank_model(omega, on_run, off_run, row, buffer_input, tank_parts, measured, stage):
    """Tank at one frequency from the core, buffer and top-level runs."""
    branches = bank(omega, on_run, off_run, row)

    # The rest of the core port is RL, M2's drain, the fixed capacitor and wiring
    rest = [run["port"][row] - sum(lna_model.branch_admittance(omega, branch, on)
                                   for branch in branches)
            for run, on in ((on_run, True), (off_run, False))]
    fixed = 0.5 * (rest[0] + rest[1]) + buffer_input

    lt = None
    for part in tank_parts:
        value = passive(omega, part, measured[part.name])
        if part.model == "ind_q10":
            if lt is not None:
                raise MeasureError("lna_top has more than one inductor on the tank")
            lt = value
        else:
            fixed += lna_model.capacitor_admittance(omega, value)
    if lt is None:
        raise MeasureError("lna_top has no inductor on the tank")
    return lna_model.Tank(lt, fixed.real, fixed.imag / omega, branches, stage)


def split_top(parts):
    """Top-level parts of the input side, the tank and rfout."""
    tank, rfout, match = [], [], []
    for part in parts:
        nodes = part.nodes[:2]
        if "tank" in nodes:
            tank.append(part)
        elif "rfout" in nodes:
            if all(node in ("rfout",) + GROUNDS for node in nodes):
                rfout.append(part)
        elif any(node in lna_model.INPUT_NODES for node in nodes):
            if all(node in lna_model.INPUT_NODES + GROUNDS for node in nodes):
                match.append(part)
    return match, tank, rfout
