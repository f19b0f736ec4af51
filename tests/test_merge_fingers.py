import os
import re
import shutil
import subprocess
import sys

import pytest

from synth import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402

KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"

# three fingers of one device as Magic writes them: the middle one turned, edge fingers with more diffusion
FINGERS = """* t, extracted by Magic
.subckt t d g s b
X0 d g s b sg13_hv_nmos ad=1.1475p pd=7.43u as=0.64125p ps=3.755u w=3.375u l=1.5u pre_layout=0
X1 s g d b sg13_hv_nmos ad=0.64125p pd=3.755u as=0.64125p ps=3.755u w=3.375u l=1.5u pre_layout=0
X2 d g s b sg13_hv_nmos ad=0.64125p pd=3.755u as=1.1475p ps=7.43u w=3.375u l=1.5u pre_layout=0
X3 d g2 s b sg13_hv_nmos ad=0.6p pd=3.7u as=0.6p ps=3.7u w=3.375u l=1.5u pre_layout=0
X4 d r s rppd l=36u w=2u b=0
Cw0 d g 1.2e-15
Rfloat0 net_1 0 1e15
.ends t
"""


def merged_lines():
    out, fingers, devices = merge_fingers.merge(FINGERS.splitlines(keepends=True))
    assert (fingers, devices) == (4, 2)
    return out


def test_fingers_add_up_with_the_turned_one_turned_back():
    line = next(l for l in merged_lines() if l.startswith("X0 "))
    words = line.split()
    assert words[1:6] == ["d", "g", "s", "b", "sg13_hv_nmos"]
    values = dict(w.split("=") for w in words[6:])
    assert words[0] == "X0" and values["m"] == "3" and values["w"] == "3.375u" and values["l"] == "1.5u"
    # drain d: 1.1475 + 0.64125 (X1 turned: its as is on d) + 0.64125, over three
    assert float(values["ad"]) == pytest.approx(2.43e-12 / 3, rel=1e-6, abs=0)
    assert float(values["as"]) == pytest.approx(2.43e-12 / 3, rel=1e-6, abs=0)
    assert float(values["pd"]) == pytest.approx(14.94e-6 / 3, rel=1e-6, abs=0)


def test_other_elements_are_copied_and_other_gates_stay_apart():
    text = "".join(merged_lines())
    assert "X3 d g2 s b sg13_hv_nmos" in text
    assert "X4 d r s rppd l=36u w=2u b=0" in text
    assert "Cw0 d g 1.2e-15" in text and "Rfloat0 net_1 0 1e15" in text
    assert text.rstrip().endswith(".ends t")


def test_fingers_split_into_the_schematics_devices(tmp_path):
    (tmp_path / "inner.spice").write_text(
        ".subckt inner d g s b\nxa d g s b sg13_hv_nmos w=6.75u l=1.5u ng=2 ; a pair device\n"
        "xb d g s b sg13_hv_nmos w=6.75u l=1.5u ng=2\n.ends\n")
    (tmp_path / "t.spice").write_text(".include inner.spice\n.subckt t d g s b\nx1 s g d b inner\n.ends\n")
    counts = merge_fingers.schematic_counts(str(tmp_path / "t.spice"), "t")
    assert counts == {("sg13_hv_nmos", "d", "g", "s", "b", 1.5e-6): 2}
    lines = FINGERS.replace("X1 s g d", "X5 d g s b sg13_hv_nmos ad=0.6p pd=3.7u as=0.6p ps=3.7u w=3.375u l=1.5u pre_layout=0\nX1 s g d")
    out, fingers, devices = merge_fingers.merge(lines.splitlines(keepends=True), counts)
    assert (fingers, devices) == (5, 3)
    split = [l.split() for l in out if l.startswith("X0_")]
    assert [w[0] for w in split] == ["X0_0", "X0_1"] and all("m=2" in w for w in split)
    with pytest.raises(ValueError):  # three fingers do not split into two devices
        merge_fingers.merge(FINGERS.splitlines(keepends=True), counts)
    with pytest.raises(ValueError):  # a schematic device that the extraction lacks
        merge_fingers.merge(FINGERS.splitlines(keepends=True), {("sg13_hv_pmos", "d", "g", "s", "b", 1e-6): 1})


def test_an_unknown_parameter_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt t d g s b\n", "X0 d g s b sg13_hv_nmos w=1u l=1u sa=1u\n", ".ends t\n"])
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt t d g s b\n", "X0 d g s b sg13_hv_nmos w=1u l=1u m=2\n", ".ends t\n"])


def simulate(folder, netlist):
    (folder / "t.spice").write_text(netlist)
    (folder / "deck.sp").write_text(f"""* drain current and drain capacitance of the cell t
.lib {KIT}/models/cornerMOShv.lib mos_tt
.include t.spice
x1 d g 0 0 t
vd d 0 dc 1.2 ac 1
vg g 0 dc 1.1
.control
op
print -i(vd)
ac lin 1 1meg 1meg
print imag(-i(vd))/(2*3.14159265*1e6)
.endc
.end
""")
    shutil.copy(os.path.join(KIT, ".spiceinit"), folder)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2"))
    assert run.returncode == 0, run.stdout + run.stderr
    values = re.findall(r"^\S+ = (\S+)$", run.stdout, re.M)
    assert len(values) == 2, run.stdout
    return [float(v) for v in values]


def test_merged_device_simulates_as_its_fingers(tmp_path):
    netlist = "\n".join(l for l in FINGERS.splitlines() if not l.startswith(("X3", "X4", "Rfloat")))
    fingers = simulate(tmp_path, netlist + "\n")
    merged_text = "".join(merge_fingers.merge(netlist.splitlines(keepends=True))[0])
    merged = simulate(tmp_path, merged_text + "\n")
    assert fingers[1] > 1e-15  # the drain capacitance is read, not a zero
    assert merged[0] == pytest.approx(fingers[0], rel=1e-6, abs=0)
    assert merged[1] == pytest.approx(fingers[1], rel=1e-5, abs=0)
