import os
import sys

import numpy as np
import pytest

from measure import opamp_model
from measure.data import MeasureError
from synth import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_run  # noqa: E402

# the bench's open-loop grid
F = np.logspace(3, 9, 61)
S = 2j * np.pi * F


def open_loop(a0, ft, fp2):
    return a0 / ((1 + S * a0 / (2 * np.pi * ft)) * (1 + S / (2 * np.pi * fp2)))


def test_two_pole_figures_come_back():
    fit = opamp_model.open_loop(F, open_loop(9.6e4, 87e6, 490e6))
    assert fit["a0"] == pytest.approx(9.6e4, rel=1e-3)
    assert fit["ft"] == pytest.approx(87e6, rel=1e-2)
    assert fit["fp2"] == pytest.approx(490e6, rel=3e-2)
    assert fit["crossing"] < fit["ft"]


def test_second_pole_tracks_its_own_value():
    near = opamp_model.open_loop(F, open_loop(1e5, 80e6, 200e6))
    far = opamp_model.open_loop(F, open_loop(1e5, 80e6, 800e6))
    assert near["fp2"] == pytest.approx(200e6, rel=3e-2)
    assert far["fp2"] == pytest.approx(800e6, rel=3e-2)


def test_inverted_or_dead_gain_fails():
    with pytest.raises(MeasureError):
        opamp_model.open_loop(F, -open_loop(1e5, 80e6, 500e6))
    with pytest.raises(MeasureError):
        opamp_model.open_loop(F, 0.5 / (1 + S / 1e6))


def test_output_impedance_splits_resistance_and_inductance():
    values = opamp_model.output_impedance(F, 110 + S * 90e-9, 5e6, 80e6)
    assert values["rout"] == pytest.approx(110, rel=1e-3)
    assert values["lout"] == pytest.approx(90e-9, rel=1e-2)
    with pytest.raises(MeasureError):
        opamp_model.output_impedance(F, -110 + 0 * S, 5e6, 80e6)
    with pytest.raises(MeasureError):
        opamp_model.output_impedance(F, 110 + 0 * S, 5e9, 80e6)


def test_input_capacitance():
    assert opamp_model.input_capacitance(F, S * 124e-15, 1e6) == pytest.approx(124e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        opamp_model.input_capacitance(F, 1 / (S * 1e-6), 1e6)


def test_headroom_per_rail():
    values = opamp_model.headroom([1.0, 0.02, 0.5], [2.0, 3.25, 3.0], 3.3)
    assert values["head_low"] == pytest.approx(0.02)
    assert values["head_high"] == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        opamp_model.headroom([2.0, 3.25, 3.0], [1.0, 0.02, 0.5], 3.3)
    with pytest.raises(MeasureError):
        opamp_model.headroom([0.02], [3.35], 3.3)


def test_slew_rate_of_ramps():
    time = np.linspace(0, 400e-9, 4001)
    up = np.clip(1.15 + (time - 150e-9) * 100e6, 1.15, 2.15)
    down = np.clip(2.15 - (time - 280e-9) * 50e6, 1.15, 2.15)
    out = np.where(time < 280e-9, up, down)
    assert opamp_model.slew_rate(time, out, 1.15, 2.15, 150e-9, 280e-9) == pytest.approx(75e6, rel=1e-2)
    with pytest.raises(MeasureError):
        opamp_model.slew_rate(time, np.full_like(time, 1.15), 1.15, 2.15, 150e-9, 280e-9)


def test_model_filter_replaces_both_opamps(tmp_path):
    text = model_run.model_filter(os.path.join(ROOT, "cells", "igf_lpf.spice"))
    assert text.startswith(".subckt igf_lpf_model ")
    assert text.count(" igf_opamp_model\n") == 2
    assert " igf_opamp\n" not in text
    single = tmp_path / "lpf.spice"
    single.write_text(".subckt igf_lpf vdd vss in out\nxop vdd vss nb pb in out out igf_opamp\n.ends\n")
    with pytest.raises(SystemExit):
        model_run.model_filter(str(single))
