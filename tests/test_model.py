# ==============================================================================
# test_model.py  Amplifier model on circuits with known answers
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import lna_model  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SHORT = 1e6            # siemens, a wire between two model nodes
KT4_290 = 4 * lna_model.BOLTZMANN * 290.0


def quiet_device(gm, cgs=0.0, sid=0.0):
    return lna_model.Device(gm=gm, gmb=0.0, gds=0.0, cgs=cgs, cgd=0.0, cgb=0.0, csb=0.0,
                            cdb=0.0, cgs_intrinsic=0.0, sid=sid)


def direct_stage(gm, cgs=0.0, sid=0.0):
    """Source straight onto the gate, deg grounded, an ideal cascode device."""
    short = lambda omega: SHORT  # noqa: E731
    parts = [("rfin", "inx", short), ("inx", "gate", short), ("vb1", None, short),
             ("deg", None, short)]
    return lna_model.Stage(quiet_device(gm, cgs, sid), quiet_device(1e3), parts, {})


def lc_tank(inductance, capacitance, conductance=1e-3, branches=()):
    lt = lna_model.Inductor(inductance, 1e12)
    return lna_model.Tank(lt, conductance, capacitance, list(branches))


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def test_lc_centre():
    tank = lc_tank(1.5e-9, 1.0e-12)
    expected = 1 / (2 * math.pi * math.sqrt(1.5e-9 * 1.0e-12))
    centre = lna_model.tank_centre(tank, (0, 0, 0), 4e9)
    assert centre == pytest.approx(expected, rel=1e-5)
    assert lna_model.centre_error_pct(centre, 4e9) == pytest.approx(
        100 * (expected - 4e9) / 4e9, abs=1e-3)


def test_branch_states():
    # Branch 0 on a near-ideal switch adds its capacitor, off it adds the
    # series pair with the 100 fF switch junction.
    on = lna_model.Switch(1e4, 0.0)
    off = lna_model.Switch(0.0, 100e-15)
    branch = lna_model.Branch(400e-15, on, off)
    tank = lc_tank(2e-9, 500e-15, branches=[branch])

    centre_on = lna_model.tank_centre(tank, (0, 0, 1), 4e9)
    centre_off = lna_model.tank_centre(tank, (0, 0, 0), 4e9)
    assert centre_on == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 900e-15)), rel=1e-4)
    assert centre_off == pytest.approx(1 / (2 * math.pi * math.sqrt(2e-9 * 580e-15)), rel=1e-4)
    assert lna_model.off_residue(branch) == pytest.approx(0.2)
    assert lna_model.on_resistance(branch) == pytest.approx(1e-4)


def test_no_peak_in_range():
    with pytest.raises(lna_model.ModelError, match="no tank peak"):
        lna_model.tank_centre(lc_tank(1.5e-9, 1.0e-12), (0, 0, 0), 1e9)


def test_loaded_resistance():
    tank = lc_tank(1.5e-9, 1.0e-12, conductance=1 / 250)
    centre = lna_model.tank_centre(tank, (0, 0, 0), 4e9)
    assert lna_model.loaded_resistance(tank, (0, 0, 0), centre) == pytest.approx(250, rel=1e-6)


@pytest.mark.parametrize("capacitance, conductance, switch_cap", [
    (900e-15, 0.2, 40e-15), (500e-15, 2e-5, 80e-15)])
def test_split_branch(capacitance, conductance, switch_cap):
    omega = 2 * math.pi * 3.5e9
    cap = 1j * omega * capacitance
    switch = conductance + 1j * omega * switch_cap
    node_impedance = 1 / (cap + switch)
    ratio = cap / (cap + switch)
    found_cap, found = lna_model.split_branch(omega, ratio, node_impedance)
    assert found_cap == pytest.approx(capacitance, rel=1e-9)
    assert found.conductance == pytest.approx(conductance, rel=1e-9)
    assert found.capacitance == pytest.approx(switch_cap, rel=1e-9)


def test_split_branch_rejects_negative_capacitance():
    with pytest.raises(lna_model.ModelError, match="branch capacitance"):
        lna_model.split_branch(2 * math.pi * 3.5e9, -0.5j, 10.0)


# ------------------------------------------------------------------------------
# Passive parts
# ------------------------------------------------------------------------------

def test_inductor_round_trip():
    omega = 2 * math.pi * 2.3e9
    part = lna_model.Inductor(5e-9, 10 * omega * 5e-9)
    found = lna_model.inductor_from_admittance(omega, lna_model.inductor_admittance(omega, part))
    assert found.inductance == pytest.approx(5e-9)
    assert found.quality(omega) == pytest.approx(10)


def test_capacitor_round_trip():
    omega = 2 * math.pi * 5.8e9
    part = lna_model.Capacitor(840e-15, 0.055)
    found = lna_model.capacitor_from_admittance(omega, lna_model.capacitor_admittance(omega, part))
    assert found.capacitance == pytest.approx(840e-15)
    assert found.resistance == pytest.approx(0.055)


@pytest.mark.parametrize("admittance", [1e-3 + 5e-3j, -1e-3 - 5e-3j])
def test_inductor_rejects_capacitor(admittance):
    with pytest.raises(lna_model.ModelError):
        lna_model.inductor_from_admittance(1e10, admittance)


def test_capacitor_rejects_inductor():
    with pytest.raises(lna_model.ModelError):
        lna_model.capacitor_from_admittance(1e10, 1e-4 - 5e-3j)


# ------------------------------------------------------------------------------
# Gain and noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gm, cgs", [(0.07, 0.0), (0.04, 300e-15)])
def test_gain_of_direct_stage(gm, cgs):
    # The gate sees the 50 ohm source across Cgs, the stage inverts, and the
    # tank at resonance is its conductance alone.
    freq = 3.5e9
    omega = 2 * math.pi * freq
    inductance = 2e-9
    tank = lc_tank(inductance, 1 / (omega**2 * inductance), conductance=1 / 200)
    amplifier = lna_model.Amplifier(direct_stage(gm, cgs), tank, 0.5)

    gate = 1 / (1 + 1j * omega * cgs * 50)
    expected = 2 * 0.5 * (-gm * gate) * 200
    assert lna_model.power_gain(freq, amplifier, (0, 0, 0)) == pytest.approx(expected, rel=1e-4)
    assert lna_model.gain_db(freq, amplifier, (0, 0, 0)) == pytest.approx(
        20 * math.log10(abs(expected)), abs=1e-3)


def test_noise_figure_of_direct_stage():
    # Source noise reaches the tank as gm 50 i, the channel noise directly,
    # and the tank conductance adds its own.
    freq, gm, gamma = 3.5e9, 0.05, 0.8
    omega = 2 * math.pi * freq
    sid = KT4_290 * gamma * gm
    tank = lc_tank(2e-9, 1 / (omega**2 * 2e-9), conductance=1 / 400)
    amplifier = lna_model.Amplifier(direct_stage(gm, sid=sid), tank, 0.5, temp_kelvin=290.0)

    source = (gm * 50) ** 2 * KT4_290 / 50
    expected = 10 * math.log10(1 + (sid + KT4_290 / 400) / source)
    assert lna_model.noise_figure_db(freq, amplifier, (0, 0, 0)) == pytest.approx(expected, abs=1e-3)


def test_stage_loading_vanishes_without_feedback():
    stage = direct_stage(0.05, 100e-15)
    assert abs(lna_model.stage_loading(2 * math.pi * 3.5e9, stage)) < 1e-12


def test_stage_loading_through_coupling():
    # A gate-to-tank capacitor drives the gate from the tank, and M1 then
    # answers with gm times that gate voltage through the cascode.
    omega = 2 * math.pi * 3.5e9
    coupling = 1j * omega * 10e-15
    stage = direct_stage(0.05, 100e-15)
    stage.tank_couplings = {"gate": 10e-15}
    gate = coupling / (1 / 50 + 1j * omega * 100e-15 + coupling)
    expected = gate * (0.05 - coupling)
    assert lna_model.stage_loading(omega, stage) == pytest.approx(expected, rel=1e-3)


def test_figures_sign():
    tank = lc_tank(2e-9, 1e-12)
    stage = direct_stage(0.05)
    first = model_bench.figures(15.0, 14.0, 3.6e9, 3.5e9, 2.0, 100.0, tank, stage)
    second = model_bench.figures(14.0, 15.0, 3.4e9, 3.5e9, 2.0, 100.0, tank, stage)
    assert first["gain_error_db"] == pytest.approx(1.0)
    assert second["gain_error_db"] == pytest.approx(-1.0)
    assert first["centre_error_pct"] == pytest.approx(100 / 35)
    assert second["centre_error_pct"] == pytest.approx(-100 / 35)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("23.7u", 23.7e-6), ("5n", 5e-9), ("1.5N", 1.5e-9),
                                         ("2meg", 2e6), ("20f", 20e-15), ("3.3e-14", 3.3e-14),
                                         ("10pF", 10e-12)])
def test_spice_number(text, value):
    assert blocks.spice_number(text, "test") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u5", "1.2.3n", "abc"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        blocks.spice_number(text, "test")


def test_find_core():
    core = blocks.find_core((CASES / "model_core.spice").read_text())
    assert (core.m1, core.m2, core.casc) == ("xm2", "xm4", "casc")
    assert core.switches == ["xm0", "xm1", "xm7"]
    assert core.branch_nodes == ["sw0", "sw1", "sw2"]
    assert ("casc", "tank", 3.3e-14) in core.wiring
    assert len(core.wiring) == 4


def test_find_core_series_resistor():
    text = (CASES / "model_core.spice").read_text().replace(
        "X21 tank sw1 cap_cmim", "X30 sw1 bot1 vss rsil l=1.6u w=12u\nX21 tank bot1 cap_cmim")
    core = blocks.find_core(text)
    assert core.switches == ["xm0", "xm1", "xm7"]
    assert core.branch_nodes == ["sw0", "bot1", "sw2"]


def test_find_core_series_resistor_off_the_tank():
    text = (CASES / "model_core.spice").read_text().replace(
        "X21 tank sw1 cap_cmim", "X30 sw1 bot1 vss rsil l=1.6u w=12u\nX21 vdd bot1 cap_cmim")
    with pytest.raises(MeasureError, match="no branch capacitor"):
        blocks.find_core(text)


@pytest.mark.parametrize("change, message", [
    (("XM4 casc vcas tank", "XM4 casc vss tank"), "gated by vcas"),
    (("X12 en1 g1", "X12 en1 g0"), "one switch on two enables"),
    (("X13 en2 g2", "X13 en2 g9"), "0 switches fed from en2"),
    (("X20 tank sw0", "X20 vdd sw0"), "no branch capacitor"),
    ((".ends lna_core", ""), "no .ends"),
    (("lna_core gate", "lna_amp gate"), "no subcircuit lna_core"),
    (("vcas decap en0", "vcas en0"), "no port decap"),
])
def test_find_core_garbled(change, message):
    text = (CASES / "model_core.spice").read_text().replace(*change)
    with pytest.raises(MeasureError, match=message):
        blocks.find_core(text)


def test_top_parts_and_split():
    match, tank, rfout = blocks.split_top(blocks.top_parts())
    names = {part.name for part in match}
    assert {"xcb", "xld", "xlg", "xls", "xcv"} <= names
    assert "xti" not in names
    assert [part.name for part in tank if part.model == "ind_q10"] == ["xlt"]
    assert all("rfout" in part.nodes for part in rfout)


def test_top_value():
    defaults = {"qt": "10", "lt_scale": "1", "fq": "3.5e9"}
    assert blocks.top_value("{qt}", defaults) == "{(10)}"
    assert blocks.top_value("{1.35n*lt_scale}", defaults) == "{1.35n*(1)}"
    assert blocks.top_value("{2e9*band}", defaults) == "{2e9*band}"
    assert blocks.top_value("1.35n", defaults) == "1.35n"


def test_top_defaults():
    defaults = blocks.top_defaults()
    assert defaults["qt"] == "10" and defaults["lt_scale"] == "1"
    lt = next(part for part in blocks.top_parts() if part.name == "xlt")
    assert "lt_scale" in lt.params["l"]
    assert "*(1)" in blocks.top_value(lt.params["l"], defaults)


def test_top_without_cells():
    text = blocks.top_without_cells()
    assert ".subckt lna_top" in text
    assert not any(f".include {cell}.sp" in text for cell in blocks.CELLS)


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def write_rows(path, freqs, values):
    rows = []
    for freq, row in zip(freqs, values):
        line = []
        for value in row:
            line += [freq, value.real, value.imag]
        rows.append(line)
    np.savetxt(path, np.array(rows), fmt="% .10e")


def test_read_rows(tmp_path):
    path = tmp_path / "tank.txt"
    write_rows(path, [2.3e9, 5.8e9], [[1 + 2j, 3 - 1j], [4 + 0j, -2j]])
    first, second = blocks.read_rows(path, 2, [2.3e9, 5.8e9])
    assert list(first) == [1 + 2j, 4 + 0j]
    assert list(second) == [3 - 1j, -2j]


@pytest.mark.parametrize("fault", ["missing", "columns", "frequency", "text", "nan"])
def test_read_rows_faults(tmp_path, fault):
    path = tmp_path / "tank.txt"
    write_rows(path, [3.5e9], [[1 + 2j]])
    if fault == "missing":
        path.unlink()
    elif fault == "columns":
        path.write_text(" 3.5e9 1.0\n")
    elif fault == "text":
        path.write_text(" 3.5e9 1.0 oops\n")
    elif fault == "nan":
        path.write_text(" 3.5e9 nan 2.0\n")
    expected = [2.5e9] if fault == "frequency" else [3.5e9]
    with pytest.raises(MeasureError):
        blocks.read_rows(path, 1, expected)


def test_fill_leaves_no_marker():
    with pytest.raises(MeasureError, match="no value for"):
        blocks.fill("buffer.sp", {"header": "h", "netlist": "n"})


def test_run_deck(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b) > out.txt\n.endc\n.end\n"
    place = blocks.run_deck(tmp_path, "divider", deck, ["out.txt"])
    assert float((place / "out.txt").read_text().split("=")[1]) == pytest.approx(0.75)


@pytest.mark.parametrize("deck, message", [
    ("* broken\nX1 a 0 nosuchcell\nR1 a 0 1k\n.control\nop\nprint v(a) > out.txt\n.endc\n.end\n",
     "ngspice failed"),
    ("* silent\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n.endc\n.end\n", "wrote no out.txt"),
])
def test_run_deck_faults(tmp_path, deck, message):
    with pytest.raises(MeasureError, match=message):
        blocks.run_deck(tmp_path, "deck", deck, ["out.txt"])


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_BAND_GHZ"])
def test_command_without_setting(tmp_path, missing):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_BAND_GHZ": "3.5",
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(CASES / "model_core.spice")})
    (tmp_path / "header.spice").write_text("* empty\n")
    del environment[missing]
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("error:") and missing in result.stdout
    assert "gain_error_db" not in result.stdout
