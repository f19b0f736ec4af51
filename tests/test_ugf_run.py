import os
import sys

import numpy as np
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


def ramp_record(path, stop_extra):
    grid = [round(0.2 + 0.025 * index, 4) for index in range(117)]
    top = grid[-1]
    start = ugf_run.HOLD + (top - 1.65) / ugf_run.RATE
    stop = start + (top - grid[0]) / ugf_run.RATE
    time = np.arange(0, stop + stop_extra, 2.5e-6)
    cm = np.interp(time, [0, ugf_run.HOLD, start, stop], [1.65, 1.65, top, grid[0]])
    out = 3.3 - cm
    np.savetxt(path, np.c_[time, cm, out], header="time cm out", comments="")
    return grid, top, start


def test_ramp_points_read_each_level_on_the_falling_ramp(tmp_path):
    path = tmp_path / "ramp.txt"
    grid, top, start = ramp_record(path, ugf_run.HOLD)
    points = ugf_run.ramp_points(str(path), grid, top, start)
    assert sorted(points) == grid
    for level in (0.2, 1.65, 3.1):
        assert abs(points[level]["cm"] - level) < 1e-6
        assert abs(points[level]["out"] - (3.3 - level)) < 1e-6
    assert "time" not in points[1.65]


def test_ramp_points_fail_on_a_short_record(tmp_path):
    path = tmp_path / "ramp.txt"
    grid, top, start = ramp_record(path, -100e-6)
    with pytest.raises(SystemExit):
        ugf_run.ramp_points(str(path), grid, top, start)
