import os
import sys

import pytest

from synth import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
import ugf_run  # noqa: E402


def test_sweep_keeps_netlist_nodes_only(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep in xo.fn1 n.xo.xm1.nsg13_hv_nmos#BI vdd#branch\n"
                    " 1.650000001 1.65 2.7 0.1 -1e-3\n"
                    " 1.675 1.675 2.71 0.1 -1e-3\n")
    points = ugf_run.read_sweep(str(path))
    assert sorted(points) == [1.65, 1.675]
    assert points[1.675] == {"in": 1.675, "xo.fn1": 2.71}


def test_sweep_with_a_nan_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep in\n 1.65 nan\n 1.675 1.675\n")
    with pytest.raises(SystemExit):
        ugf_run.read_sweep(str(path))
