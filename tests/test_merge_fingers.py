# ==============================================================================
# test_merge_fingers.py  Parallel fingers of an extracted netlist
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def finger(name, drain, gate, source, width="2u", area_d="0.38p", area_s="0.38p",
           perimeter_d="2.38u", perimeter_s="2.38u"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad={area_d} pd={perimeter_d} "
            f"as={area_s} ps={perimeter_s} w={width} l=0.13u pre_layout=0")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(words):
    return dict(word.split("=") for word in words[6:])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_fingers_in_both_orientations_merge():
    text = "\n".join([
        ".subckt core gate deg casc vss",
        finger("X0", "casc", "gate", "deg", area_d="0.4p", area_s="0.3p", perimeter_d="3u", perimeter_s="2u"),
        finger("X1", "deg", "gate", "casc", area_d="0.1p", area_s="0.5p", perimeter_d="1u", perimeter_s="4u"),
        finger("X2", "casc", "gate", "deg", area_d="0.2p", area_s="0.6p", perimeter_d="5u", perimeter_s="6u"),
        "Cw0 casc deg 3.2e-14",
        ".ends core",
    ])
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (3, 1)
    (device,) = devices(merged)
    assert device[1:6] == ["casc", "gate", "deg", "vss", "sg13_lv_nmos"]
    values = params(device)
    assert values["ng"] == "3"
    assert values["w"] == "6u"
    # casc: 0.4 + 0.5 + 0.2, deg: 0.3 + 0.1 + 0.6
    assert values["ad"] == "1.1p" and values["as"] == "1p"
    assert values["pd"] == "12u" and values["ps"] == "9u"
    assert values["pre_layout"] == "0"
    assert "Cw0 casc deg 3.2e-14" in merged


@pytest.mark.parametrize("reverse", [False, True])
def test_majority_orientation_names_the_drain(reverse):
    lines = [finger("X0", "a", "g", "b"), finger("X1", "b", "g", "a"), finger("X2", "b", "g", "a")]
    if reverse:
        lines.reverse()
    merged, _, _ = merge_fingers.merge("\n".join([".subckt c a b g vss"] + lines + [".ends"]))
    (device,) = devices(merged)
    assert (device[1], device[3]) == ("b", "a")


def test_unlike_fingers_stay_apart():
    text = "\n".join([
        ".subckt c a b g h vss",
        finger("X0", "a", "g", "b"),
        finger("X1", "a", "h", "b"),
        finger("X2", "a", "g", "b", width="1u"),
        finger("X3", "a", "g", "vss"),
        finger("X4", "a", "g", "b"),
        ".ends",
    ])
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (5, 4)
    assert sorted(params(device)["ng"] for device in devices(merged)) == ["1", "1", "1", "2"]


def test_other_lines_and_continuations_kept():
    text = "\n".join([
        "* extracted",
        ".subckt c a b g vss",
        "X9 a b vss rhigh w=0.5u",
        "+ l=7u",
        finger("X0", "a", "g", "b"),
        ".ends",
    ])
    merged, _, _ = merge_fingers.merge(text)
    assert "X9 a b vss rhigh w=0.5u l=7u" in merged
    assert merged.index(".subckt") < merged.index("XM0") < merged.index(".ends")


# ------------------------------------------------------------------------------
# Faulty input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "",
    ".subckt c a\nR1 a 0 1k\n.ends",
    ".subckt c a b g vss\n" + finger("X0", "a", "g", "b", area_d="0.38q") + "\n.ends",
    ".subckt c a b g vss\nX0 a g b vss sg13_lv_nmos w=2u l=0.13u\n.ends",
    ".subckt c a b g vss\n" + finger("X0", "a", "g", "b") + " ng=2\n.ends",
    ".subckt c a b g vss\n" + finger("X0", "a", "g", "b"),
    "+ a b\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_command_writes_the_merged_file(tmp_path):
    source = tmp_path / "lna_core.spice"
    source.write_text(".subckt c a b g vss\n" + finger("X0", "a", "g", "b") + "\n"
                      + finger("X1", "b", "g", "a") + "\n.ends\n")
    target = tmp_path / "pex" / "lna_core.spice"
    result = run(str(source), str(target))
    assert result.returncode == 0, result.stderr
    assert "2 fingers into 1 devices" in result.stdout
    assert len(devices(target.read_text())) == 1


def test_command_fails_on_a_missing_file(tmp_path):
    result = run(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    assert result.returncode == 1
    assert "merge_fingers: error:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


# ------------------------------------------------------------------------------
# Gate fringe
# ------------------------------------------------------------------------------
CARDS = """
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ cfrw          =  '2e-16 / ng'
.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ swnqs         =  'rfmode * 5.0'              cfrw          =  '((1-rfmode)*2e-16)/ng'
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ cfrw          =  '1e-16 / ng'
"""


def test_fringe_read_from_the_plain_card():
    assert merge_fingers.card_fringe(CARDS, "sg13g2_lv_nmos_psp", "cards") == 2e-16
    assert merge_fingers.card_fringe(CARDS, "sg13g2_lv_pmos_psp", "cards") == 1e-16


@pytest.mark.parametrize("text", [
    CARDS.replace("'2e-16 / ng'", "'2e-16 * ng'"),
    CARDS.replace(".model sg13g2_lv_nmos_psp psp103va", ".model other psp103va"),
    CARDS.replace("+ cfrw          =  '2e-16 / ng'\n", ""),
])
def test_garbled_fringe_card_fails(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.card_fringe(text, "sg13g2_lv_nmos_psp", "cards")


def test_kit_fringe_of_the_installed_kit():
    fringe = merge_fingers.kit_fringe()
    assert fringe == {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}


def test_kit_fringe_fails_without_its_files(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.kit_fringe(tmp_path)


def capacitors(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("CF")}


def test_dropped_fringe_is_added_back():
    # three 2 um fingers keep 1/3 of 6 um of fringe, so 2/3 * 6 * 0.2 fF comes back a side
    text = "\n".join([".subckt c a b g vss"] + [finger(f"X{k}", "a", "g", "b") for k in range(3)]
                     + [".ends"])
    merged, _, _ = merge_fingers.merge(text, {"sg13_lv_nmos": 2e-16})
    found = capacitors(merged)
    assert found["CFD0"][:2] == ["g", "a"] and found["CFS0"][:2] == ["g", "b"]
    assert float(found["CFD0"][2]) == pytest.approx(8e-16, rel=1e-6)
    assert float(found["CFS0"][2]) == pytest.approx(8e-16, rel=1e-6)


def test_one_finger_and_no_fringe_add_nothing():
    text = ".subckt c a b g vss\n" + finger("X0", "a", "g", "b") + "\n.ends"
    assert capacitors(merge_fingers.merge(text, {"sg13_lv_nmos": 2e-16})[0]) == {}
    two = ".subckt c a b g vss\n" + finger("X0", "a", "g", "b") + "\n" + finger("X1", "a", "g", "b") + "\n.ends"
    assert capacitors(merge_fingers.merge(two)[0]) == {}


def test_model_without_fringe_fails():
    text = ".subckt c a b g vss\n" + finger("X0", "a", "g", "b") + "\n" + finger("X1", "a", "g", "b") + "\n.ends"
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text, {"sg13_lv_pmos": 1e-16})


def test_command_kit_fringe_adds_no_capacitor(tmp_path):
    source = tmp_path / "lna_core.spice"
    source.write_text(".subckt c a b g vss\n" + finger("X0", "a", "g", "b") + "\n"
                      + finger("X1", "b", "g", "a") + "\n.ends\n")
    full, kit = tmp_path / "full.spice", tmp_path / "kit.spice"
    assert run(str(source), str(full)).returncode == 0
    assert run("--kit-fringe", str(source), str(kit)).returncode == 0
    assert len(capacitors(full.read_text())) == 2
    assert capacitors(kit.read_text()) == {}
    assert "ng scaling" in kit.read_text()


# ------------------------------------------------------------------------------
# Wiring capacitance
# ------------------------------------------------------------------------------
def ground_caps(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("CG"):
            assert words[2] == "vss"
            found[words[1]] = float(words[3])
    return found


def test_small_couplings_go_to_ground_at_both_ends():
    text = "\n".join([
        ".subckt cell a b c vss",
        finger("X0", "a", "b", "vss"),
        "Cw0 a b 5e-17",
        "Cw1 a vss 2e-15",
        "Cw2 vss b 1e-15",
        "Cw3 b c 3e-16",
        "Cw4 c a 9e-17",
        ".ends cell",
    ])
    merged, _, _ = merge_fingers.merge(text)
    grounded = ground_caps(merged)
    assert grounded["a"] == pytest.approx(2e-15 + 5e-17 + 9e-17)
    assert grounded["b"] == pytest.approx(1e-15 + 5e-17)
    assert grounded["c"] == pytest.approx(9e-17)
    assert "Cw3 b c 3e-16" in merged
    assert not any(word in merged for word in ("Cw0", "Cw1", "Cw2", "Cw4"))


def test_coupling_at_the_threshold_stays():
    text = ".subckt cell a b vss\n" + finger("X0", "a", "b", "vss") + "\nCw0 b a 1e-16\n.ends cell\n"
    merged, _, _ = merge_fingers.merge(text)
    assert "Cw0 b a 1e-16" in merged
    assert ground_caps(merged) == {}


@pytest.mark.parametrize("line", ["Cw0 a b", "Cw0 a b 1e-16 extra", "Cw0 a b many", "Cw0 a vss -1e-15"])
def test_garbled_capacitor_fails(line):
    text = ".subckt cell a b vss\n" + finger("X0", "a", "b", "vss") + f"\n{line}\n.ends cell\n"
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)
