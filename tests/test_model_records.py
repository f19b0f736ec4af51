import os
import sys

import numpy as np
import pytest

from synth import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_records  # noqa: E402
from measure.data import MeasureError  # noqa: E402

TAU = 20e-9
EDGE = 1e-6


def first_order(height=1.0, start=0.5):
    time = np.linspace(0, 3e-6, 30001)
    out = start + height * np.where(time >= EDGE, 1 - np.exp(-(time - EDGE) / TAU), 0)
    return time, out


def second_order(zeta, natural=2 * np.pi * 5e6):
    time = np.linspace(0, 4e-6, 40001)
    after = np.clip(time - EDGE, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    phase = np.arccos(zeta)
    response = 1 - np.exp(-zeta * natural * after) * np.sin(damped * after + phase) / np.sqrt(1 - zeta ** 2)
    return time, 1.2 + np.where(time >= EDGE, response, 0)


def test_first_order_step():
    time, out = first_order()
    figures = model_records.step_figures(time, out, EDGE, time[-1])
    assert figures["rise_ns"] == pytest.approx(TAU * np.log(9) * 1e9, rel=0.01)
    assert figures["settling_ns"] == pytest.approx(TAU * np.log(100) * 1e9, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert figures["step_v"] == pytest.approx(1.0, abs=1e-3)


def test_falling_step_reads_as_the_rising_one():
    time, out = first_order(height=-1.0, start=2.0)
    figures = model_records.step_figures(time, out, EDGE, time[-1])
    assert figures["rise_ns"] == pytest.approx(TAU * np.log(9) * 1e9, rel=0.01)
    assert figures["step_v"] == pytest.approx(-1.0, abs=1e-3)


def test_overshoot_of_a_second_order_step():
    zeta = 0.5
    time, out = second_order(zeta)
    figures = model_records.step_figures(time, out, EDGE, time[-1])
    expected = 100 * np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.1)
    assert 100 < figures["settling_ns"] < 300


def test_unsettled_step_is_an_error():
    time, out = second_order(0.02)
    with pytest.raises(MeasureError):
        model_records.step_figures(time, out, EDGE, time[-1])


def test_flat_record_is_an_error():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError):
        model_records.step_figures(time, np.full_like(time, 1.65), EDGE, time[-1])


def two_tone_record(spur_dbc, spur_hz=3e6):
    time = np.linspace(0, 22e-6, 220001)
    out = (1.65 + 0.4 * np.sin(2 * np.pi * 1e6 * time) + 0.004 * np.sin(2 * np.pi * 20e6 * time + 0.3)
           + 0.4 * 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_hz * time + 1.0))
    return time, out


def test_spectrum_finds_the_tones_and_the_spur():
    time, out = two_tone_record(-70)
    frequencies, levels = model_records.spectrum_dbc(time, out, 1e6, 20, 1e6)
    assert frequencies[1] == pytest.approx(50e3)
    at = {f: levels[int(round(f / 50e3))] for f in (1e6, 20e6)}
    assert at[1e6] == pytest.approx(0, abs=1e-6)
    assert at[20e6] == pytest.approx(-40, abs=0.05)
    spur, level = model_records.largest_spur(frequencies, levels, (1e6, 20e6), 100e6)
    assert spur == pytest.approx(3e6)
    assert level == pytest.approx(-70, abs=0.1)


def test_peak_hold_keeps_each_band_maximum():
    time, out = two_tone_record(-70, spur_hz=2.5e6)
    frequencies, levels = model_records.spectrum_dbc(time, out, 1e6, 20, 1e6)
    rows = model_records.peak_hold(frequencies, levels, 1e6, 30e6)
    assert len(rows) == 30
    assert 0 not in rows[:, 0]
    band = rows[(rows[:, 0] >= 2e6) & (rows[:, 0] < 3e6)]
    assert band[0, 0] == pytest.approx(2.5e6)
    assert band[0, 1] == pytest.approx(-70, abs=0.1)


def test_short_two_tone_record_is_an_error():
    time, out = two_tone_record(-70)
    with pytest.raises(MeasureError):
        model_records.spectrum_dbc(time, out, 1e6, 100, 1e6)


def test_limit_amplitude_interpolates_the_crossing():
    amplitudes = [0.5, 1.0, 1.5, 2.0]
    assert model_records.limit_amplitude(amplitudes, [-70, -60, -50, -30]) == pytest.approx(1.75)
    assert model_records.limit_amplitude(amplitudes, [-70, -60, -55, -50]) is None
    with pytest.raises(MeasureError):
        model_records.limit_amplitude(amplitudes, [-30, -60, -55, -50])


def test_frequency_grid_ends_at_half_the_edge():
    grid = model_records.frequency_grid(4.04e6)
    assert grid[0] == 100e3
    assert grid[-1] == pytest.approx(2.02e6)
    assert 2e6 not in grid
    assert all(low < high for low, high in zip(grid, grid[1:]))


def test_card_parameters(tmp_path):
    path = tmp_path / "model_lpf.inc"
    path.write_text(".model igf_opamp_va igf_opamp a0=96509.7 head_high=0.00425 head_low=0.0036\n"
                    ".subckt igf_opamp_model vdd vss nbias pbias inp inn out\n.ends\n")
    values = model_records.card_parameters(str(path))
    assert values["head_high"] == pytest.approx(0.00425)
    assert values["a0"] == pytest.approx(96509.7)
    path.write_text(".model igf_opamp_va igf_opamp a0=96509.7 head_high=\n")
    with pytest.raises(MeasureError):
        model_records.card_parameters(str(path))
    path.write_text(".subckt igf_opamp_model vdd vss nbias pbias inp inn out\n.ends\n")
    with pytest.raises(MeasureError):
        model_records.card_parameters(str(path))


def test_deck_needs_its_corner_lines():
    with open(os.path.join(ROOT, "benches", "records", "thd.sp")) as handle:
        text = handle.read()
    deck = model_records.corner_deck(text, "ss_3v0_m40c", {"vpp": 2.5, "frequency": 3e5, "periods": 4})
    assert ".lib cornerMOShv.lib mos_ss" in deck
    assert ".temp -40" in deck
    assert ".param vdd=3.0" in deck
    assert ".param vpp=2.5 frequency=300000 periods=4" in deck
    assert "$ROOT" not in deck
    with pytest.raises(MeasureError):
        model_records.corner_deck(text.replace(".temp 27\n", ""), "tt_3v3_27c")


def test_model_edge_from_the_bench_log(tmp_path):
    with pytest.raises(MeasureError):
        model_records.model_edge(str(tmp_path))
    (tmp_path / "command.log").write_text("ft_mid_mhz = 86.95\nedge_model_mhz = 4.8276\n")
    assert model_records.model_edge(str(tmp_path)) == pytest.approx(4.8276e6)
    (tmp_path / "command.log").write_text("error: model_filter failed\n")
    with pytest.raises(MeasureError):
        model_records.model_edge(str(tmp_path))
