import os
import sys

from synth import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))

from klayout_lvs import stripped, verdict  # noqa: E402

PASS = "| Outcome          | Comparison mode: PASS (netlists match).     |"
FAIL = "| Outcome          | Comparison mode: FAIL (netlists do not match). |"


def test_netlist_has_no_wire_loads_and_lettered_devices():
    text = stripped("igf_opamp")
    assert "cparasitic" not in text.lower()
    assert ";" not in text and ".include" not in text.lower()
    for line in text.splitlines():
        words = line.lower().split()
        if any(word in ("sg13_hv_nmos", "sg13_hv_pmos") for word in words):
            assert words[0].startswith("mx")
        if "rppd" in words:
            assert words[0].startswith("rx")
        if "cap_cmim" in words:
            assert words[0].startswith("cx")
    for name in ("igf_input", "igf_summing", "igf_output", "igf_opamp"):
        assert f".subckt {name} " in text


def test_only_a_reported_match_passes():
    assert verdict(0, f"run\n{PASS}\n", "lvs.log")[0] == 0
    assert verdict(0, f"run\n{FAIL}\n", "lvs.log")[0] == 1
    assert verdict(0, "run\nTraceback\n", "lvs.log")[0] == 2
    assert verdict(1, f"run\n{PASS}\n", "lvs.log")[0] == 2
