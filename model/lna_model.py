# ==============================================================================
# lna_model.py  Tank, gain and noise figure of the four-band LNA
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

BOLTZMANN = 1.380649e-23
T_SOURCE  = 290.0
Z_SOURCE  = 50.0

# Long-channel ratio of induced gate noise to channel noise (delta = 2 gamma)
GATE_NOISE_RATIO = 2.0

INPUT_NODES = ("rfin", "inx", "vb1", "gate", "deg", "casc")
STAGE_NODES = INPUT_NODES + ("tank",)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Device:
    gm: float
    gmb: float
    gds: float
    cgs: float           # intrinsic and overlap
    cgd: float           # intrinsic and overlap
    cgb: float
    csb: float           # source junction
    cdb: float           # drain junction
    cgs_intrinsic: float
    sid: float           # channel noise current, A^2/Hz


@dataclass
class Switch:
    conductance: float   # branch node to ground, besides the capacitor
    capacitance: float


@dataclass
class Branch:
    capacitance: float   # capacitor from the tank to the switch
    on: Switch
    off: Switch


@dataclass
class Inductor:
    inductance: float
    resistance: float    # parallel loss

    def quality(self, omega):
        return self.resistance / (omega * self.inductance)


@dataclass
class Capacitor:
    capacitance: float
    resistance: float = 0.0   # series loss


@dataclass
class Stage:
    m1: Device
    m2: Device
    input_parts: list         # (node, node or None, admittance function)
    tank_couplings: dict      # stage node: capacitance to the tank


@dataclass
class Tank:
    lt: Inductor
    fixed_conductance: float  # RL with M2's drain, the buffer input and wires
    fixed_capacitance: float
    branches: list
    stage: Stage = None       # match and M1 seen back through the cascode


@dataclass
class Amplifier:
    stage: Stage
    tank: Tank
    buffer_gain: complex      # tank to rfout into 50 ohm
    temp_kelvin: float = 300.15


# ------------------------------------------------------------------------------
# Passive parts
# ------------------------------------------------------------------------------

def inductor_admittance(omega, inductor):
    return 1 / (1j * omega * inductor.inductance) + 1 / inductor.resistance


def inductor_from_admittance(omega, admittance):
    if not admittance.imag < 0 or not admittance.real > 0:
        raise ModelError(f"admittance {admittance:.4g} S is not a lossy inductor")
    return Inductor(-1 / (omega * admittance.imag), 1 / admittance.real)


def capacitor_admittance(omega, capacitor):
    return 1 / (capacitor.resistance + 1 / (1j * omega * capacitor.capacitance))


def capacitor_from_admittance(omega, admittance):
    impedance = 1 / admittance
    if not impedance.imag < 0:
        raise ModelError(f"admittance {admittance:.4g} S is not a capacitor")
    return Capacitor(-1 / (omega * impedance.imag), max(impedance.real, 0.0))


# ------------------------------------------------------------------------------
# Switched branches
# ------------------------------------------------------------------------------

def split_branch(omega, ratio, node_impedance):
    """Branch capacitor and switch from two probes of the branch node.

    ratio is v(branch)/v(tank) with the tank driven, node_impedance is
    v(branch)/i with 1 A into the branch node and the tank grounded. The
    node sees jwC to the tank and the switch side in parallel, so jwC is
    ratio/node_impedance and the rest is the switch side.
    """
    coupling = ratio / node_impedance
    capacitance = coupling.imag / omega
    if not capacitance > 0:
        raise ModelError(f"branch capacitance is {capacitance:.4g} F")
    switch = 1 / node_impedance - 1j * omega * capacitance
    return capacitance, Switch(switch.real, switch.imag / omega)


def switch_admittance(omega, switch):
    return switch.conductance + 1j * omega * switch.capacitance


def branch_admittance(omega, branch, on):
    capacitor = 1j * omega * branch.capacitance
    switch = switch_admittance(omega, branch.on if on else branch.off)
    return capacitor * switch / (capacitor + switch)


def on_resistance(branch):
    return 1 / branch.on.conductance


def off_residue(branch):
    """Series capacitance of an off branch over its capacitor alone."""
    return branch.off.capacitance / (branch.off.capacitance + branch.capacitance)


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def tank_admittance(omega, tank, code, with_stage=True):
    """code is EN2 EN1 EN0, so branch k is on when code[2 - k] is 1."""
    total = inductor_admittance(omega, tank.lt)
    total += tank.fixed_conductance + 1j * omega * tank.fixed_capacitance
    for index, branch in enumerate(tank.branches):
        total += branch_admittance(omega, branch, bool(code[2 - index]))
    if with_stage and tank.stage is not None:
        total += stage_loading(omega, tank.stage)
    return total


def tank_centre(tank, code, band_hz):
    """Frequency of the impedance peak, searched from half to 1.5 times the band."""
    grid = np.linspace(0.5 * band_hz, 1.5 * band_hz, 401)
    magnitude = [abs(tank_admittance(2 * math.pi * f, tank, code)) for f in grid]
    best = int(np.argmin(magnitude))
    if best in (0, len(grid) - 1):
        raise ModelError(f"no tank peak between {grid[0] / 1e9:.3g} and {grid[-1] / 1e9:.3g} GHz")

    found = minimize_scalar(lambda f: abs(tank_admittance(2 * math.pi * f, tank, code)),
                            bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options={"xatol": 1e-6 * band_hz})
    if not found.success:
        raise ModelError("tank peak search did not converge")
    return float(found.x)


def loaded_resistance(tank, code, freq):
    return 1 / tank_admittance(2 * math.pi * freq, tank, code).real


def centre_error_pct(centre, band):
    return 100 * (centre - band) / band


# ------------------------------------------------------------------------------
# Input match and cascode
# ------------------------------------------------------------------------------

def stage_matrix(omega, stage):
    """Nodal admittance of the match, M1 and M2 up to the tank node.

    The tank node carries only what the stage puts on it: M2's channel and
    the wiring from gate, deg and casc.
    """
    size = len(STAGE_NODES)
    matrix = np.zeros((size, size), dtype=complex)
    where = {node: index for index, node in enumerate(STAGE_NODES)}

    def connect(a, b, admittance):
        for node, other in ((a, b), (b, a)):
            if node is None:
                continue
            matrix[where[node], where[node]] += admittance
            if other is not None:
                matrix[where[node], where[other]] -= admittance

    def channel(drain, gate, source, device):
        # i(drain to source) = gm vgs + gmb vbs + gds vds, bulk at ground
        for node, sign in ((drain, 1), (source, -1)):
            row = where[node]
            if gate is not None:
                matrix[row, where[gate]] += sign * device.gm
            matrix[row, where[source]] -= sign * (device.gm + device.gmb + device.gds)
            matrix[row, where[drain]] += sign * device.gds

    # source and match
    connect("rfin", None, 1 / Z_SOURCE)
    for a, b, admittance in stage.input_parts:
        connect(a, b, admittance(omega))

    # M1, common source with Ls under it
    m1 = stage.m1
    channel("casc", "gate", "deg", m1)
    connect("gate", "deg", 1j * omega * m1.cgs)
    connect("gate", "casc", 1j * omega * m1.cgd)
    connect("gate", None, 1j * omega * m1.cgb)
    connect("deg", None, 1j * omega * m1.csb)
    connect("casc", None, 1j * omega * m1.cdb)

    # M2, common gate from casc to the tank
    m2 = stage.m2
    channel("tank", None, "casc", m2)
    connect("casc", None, 1j * omega * (m2.cgs + m2.csb))
    for node, capacitance in stage.tank_couplings.items():
        connect(node, "tank", 1j * omega * capacitance)
    return matrix, where


def tank_current(matrix, where, drive):
    """Current that the stage drives into the tank held at AC ground."""
    inner = [where[node] for node in INPUT_NODES]
    voltages = np.linalg.solve(matrix[np.ix_(inner, inner)], drive[inner])
    return -matrix[where["tank"], inner] @ voltages


def output_admittance(matrix, where, grounded=()):
    """Admittance at the tank node with the source EMF off."""
    inner = [where[node] for node in INPUT_NODES if node not in grounded]
    tank = where["tank"]
    inside = matrix[np.ix_(inner, inner)]
    return matrix[tank, tank] - matrix[tank, inner] @ np.linalg.solve(inside, matrix[inner, tank])


def stage_loading(omega, stage):
    """What the match adds at the tank through the cascode.

    The core run holds gate and deg at AC ground, so the tank port it
    measures lacks the feedback through Cgd and the casc wiring into the
    match. This is the difference between the two output admittances.
    """
    matrix, where = stage_matrix(omega, stage)
    return (output_admittance(matrix, where)
            - output_admittance(matrix, where, ("rfin", "inx", "vb1", "gate", "deg")))


def transconductance(omega, stage):
    """Tank current per volt of source EMF."""
    matrix, where = stage_matrix(omega, stage)
    drive = np.zeros(len(STAGE_NODES), dtype=complex)
    drive[where["rfin"]] = 1 / Z_SOURCE
    return tank_current(matrix, where, drive)


def power_gain(freq, amplifier, code):
    """S21: twice rfout over the source EMF."""
    omega = 2 * math.pi * freq
    tank_voltage = (transconductance(omega, amplifier.stage)
                    / tank_admittance(omega, amplifier.tank, code))
    return 2 * amplifier.buffer_gain * tank_voltage


def gain_db(freq, amplifier, code):
    return 20 * math.log10(abs(power_gain(freq, amplifier, code)))


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def noise_sources(omega, stage, temp_kelvin):
    """Thermal and channel noise currents as (node, node, A^2/Hz)."""
    kt4 = 4 * BOLTZMANN * temp_kelvin
    sources = []

    # Loss of each match part at the circuit temperature
    for a, b, admittance in stage.input_parts:
        conductance = admittance(omega).real
        if conductance > 0:
            sources.append((a, b, kt4 * conductance))

    # Channel and induced gate noise of M1, taken as uncorrelated
    m1 = stage.m1
    sources.append(("casc", "deg", m1.sid))
    gamma = m1.sid / (kt4 * m1.gm)
    gate = kt4 * GATE_NOISE_RATIO * gamma * (omega * m1.cgs_intrinsic) ** 2 / (5 * m1.gm)
    sources.append(("gate", "deg", gate))

    # M2 channel, from the tank into casc
    sources.append(("casc", "tank", stage.m2.sid))
    return sources


def noise_figure_db(freq, amplifier, code):
    omega = 2 * math.pi * freq
    stage = amplifier.stage
    matrix, where = stage_matrix(omega, stage)
    kt4 = 4 * BOLTZMANN * amplifier.temp_kelvin

    def output(node_in, node_out):
        drive = np.zeros(len(STAGE_NODES), dtype=complex)
        drive[where[node_in]] += 1
        if node_out is not None:
            drive[where[node_out]] -= 1
        current = tank_current(matrix, where, drive)
        return current - 1 if node_out == "tank" else current

    source = abs(output("rfin", None)) ** 2 * 4 * BOLTZMANN * T_SOURCE / Z_SOURCE
    added = sum(abs(output(a, b)) ** 2 * density
                for a, b, density in noise_sources(omega, stage, amplifier.temp_kelvin))

    # RL, Lt, the switches and the buffer input load the tank itself
    added += kt4 * tank_admittance(omega, amplifier.tank, code, with_stage=False).real
    return 10 * math.log10(1 + added / source)
