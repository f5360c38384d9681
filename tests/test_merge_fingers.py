"""Known answers for tools/merge_fingers.py, which merges the fingers of an extracted block."""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "merge_fingers.py"
CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = ".subckt cell a b vss\n"
TAIL = ".ends cell\n"
FINGER = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0"


def devices(text):
    """{name: (nets, parameters)} of the element lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XCR":
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nets, dict(word.split("=", 1) for word in words[1:] if "=" in word))
    return found


def test_mirror_known_answer():
    text, read, written, dropped = merge_fingers.merge((CASES / "fingers_mirror.spice").read_text())
    found = devices(text)
    assert (read, written, dropped) == (14, 3, 2)
    # Four reference fingers, two of them written with drain and source exchanged
    assert found["X1"] == (["iref", "iref", "vss", "vss", "sg13_lv_nmos"], found["X1"][1])
    assert found["X1"][1]["m"] == "4"
    # Seven inner output fingers, and the outer one whose drain strip is larger
    assert found["X5"][1]["m"] == "7"
    assert "m" not in found["X12"][1] and found["X12"][1]["ad"] == "0.68p"
    # The shorted dummies are gone, the wires stay in their places
    assert "X0" not in found and "X13" not in found
    assert [name for name in found] == ["X1", "X5", "X12", "Cw0", "Cw1"]
    assert found["Cw1"] == (["iout", "vss", "2.25f"], {})


def test_exchanged_areas_stay_apart():
    """Drain and source exchanged with their areas merge; the areas alone exchanged do not."""
    text = HEAD + "\n".join([
        "X0 a a vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u",
        "X1 vss a a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u",
        "X2 a a vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u",
        "X3 vss a a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u",
    ]) + "\n" + TAIL
    found = devices(merge_fingers.merge(text)[0])
    assert list(found) == ["X0", "X2"]
    assert found["X0"][1]["m"] == "2" and found["X2"][1]["m"] == "2"


@pytest.mark.parametrize("other", [
    "X1 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=3u l=0.5u",
    "X1 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u",
    "X1 a a vss vss " + FINGER,
    "X1 a b vss a " + FINGER,
    "X1 b b vss vss " + FINGER,
    "X1 a b vss vss sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0",
    "X1 a b vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0",
    "X1 a b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0 rfmode=1",
])
def test_unlike_fingers_stay_apart(other):
    """A finger that differs in width, length, gate, bulk, a net, model or any parameter is a device of its own."""
    text = HEAD + "X0 a b vss vss " + FINGER + "\n" + other + "\n" + TAIL
    found = devices(merge_fingers.merge(text)[0])
    assert list(found) == ["X0", "X1"]
    assert "m" not in found["X0"][1] and "m" not in found["X1"][1]


def test_multipliers_add_up():
    """Fingers that already carry m add their m, in either order of unequal values."""
    for first, second in (("2", "3"), ("3", "2")):
        text = HEAD + f"X0 a b vss vss {FINGER} m={first}\nX1 vss b a vss {FINGER} m={second}\n" + TAIL
        found = devices(merge_fingers.merge(text)[0])
        assert list(found) == ["X0"] and found["X0"][1]["m"] == "5"


def test_other_devices_are_copied():
    """Resistors, capacitors and kit devices that are no transistor pass as they stand, in their places."""
    lines = ["X0 a vss vss rppd w=0.5u l=10u b=0", "X1 a b vss vss " + FINGER, "X2 a b cap_cmim w=6u l=6u m=1",
             "X3 vss b a vss " + FINGER, "Rw0 a b 12.5", "Cw0 a vss 1.5f"]
    text = merge_fingers.merge(HEAD + "\n".join(lines) + "\n" + TAIL)[0]
    assert text.splitlines()[1:-1] == [lines[0], lines[1] + " m=2", lines[2], lines[4], lines[5]]


def test_a_device_on_one_net_only_in_part_is_kept():
    """Drain and source on one net with the gate elsewhere is a capacitor, not a dummy."""
    text = HEAD + "X0 a b a a " + FINGER + "\nX1 vss vss vss vss " + FINGER + "\n" + TAIL
    text, read, written, dropped = merge_fingers.merge(text)
    assert list(devices(text)) == ["X0"] and (read, written, dropped) == (2, 1, 1)


@pytest.mark.parametrize("text, message", [
    (HEAD + "X0 a b vss vss " + FINGER + "\n", "no .ends"),
    ("X0 a b vss vss " + FINGER + "\n", "outside .subckt"),
    ("* nothing\n", "no .subckt"),
    (HEAD + "X0 a b vss vss " + FINGER + "\n+ m=2\n" + TAIL, "continuation"),
    (HEAD + "X0 a b vss sg13_lv_nmos w=2u l=0.5u\n" + TAIL, "four nets"),
    (HEAD + "X0 a b vss vss sg13_lv_nmos ad=0.38p w 2u l=0.5u\n" + TAIL, "not a parameter"),
    (HEAD + "X0 a b vss vss sg13_lv_nmos ad=0.38p l=0.5u\n" + TAIL, "no w or l"),
    (HEAD + "X0 a b vss vss " + FINGER + " m=two\n" + TAIL, "not a number"),
    (HEAD + "X0 a b vss vss " + FINGER + " m=1.5\n" + TAIL, "whole number"),
    (HEAD + "M0 a b vss vss nch w=2u l=0.5u\n" + TAIL, "not a device that is read"),
    (HEAD + ".include other.spice\n" + TAIL, "is not read"),
    (HEAD + HEAD + TAIL + TAIL, "inside .subckt"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_file(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers_mirror.spice"), str(target)]) == 0
    assert target.read_text().startswith("* written by tools/merge_fingers.py from ")
    assert len(devices(target.read_text())) == 5


DC_DECK = """* mirror, {label}
.lib {models}/models/cornerMOSlv.lib mos_tt
.include {netlist}
iref 0 iref 20u
vout iout 0 0.6
x1 iref iout 0 mirror
.control
pre_osdi {models}/osdi/psp103.osdi
op
print -i(vout) v(iref)
.endc
.end
"""


def operating_point(tmp_path, label, netlist):
    deck = tmp_path / f"{label}.sp"
    deck.write_text(DC_DECK.format(label=label, models=MODELS, netlist=netlist))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in ("-i(vout)", "v(iref)"):
            values[name.strip()] = float(value.split()[0])
    assert len(values) == 2, result.stdout[-2000:] + result.stderr[-2000:]
    return values


def test_merged_mirror_carries_the_same_current(tmp_path):
    """The kit's models give the merged mirror the extracted one's operating point."""
    merged = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers_mirror.spice"), str(merged)]) == 0
    before = operating_point(tmp_path, "extracted", CASES / "fingers_mirror.spice")
    after = operating_point(tmp_path, "merged", merged)
    assert after["-i(vout)"] == pytest.approx(before["-i(vout)"], rel=1e-6)
    assert after["v(iref)"] == pytest.approx(before["v(iref)"], rel=1e-6)
    # Eight output fingers against four reference fingers, the output's drain
    # higher than the reference's
    assert 2.0 < before["-i(vout)"] / 20e-6 < 2.6
