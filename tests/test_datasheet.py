import json
import os
import subprocess
import sys

import numpy as np
import pytest

from synth import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VALUES = os.path.join(CASES, "datasheet_values.csv")


@pytest.fixture(scope="module")
def spec():
    return datasheet.load_spec()


def row(spec, name):
    return next(one for one in spec.rows if one.name == name)


def test_group_delay_of_one_pole():
    f = np.logspace(3, 8, 2001)
    corner = 1e6
    h = 1 / (1 + 1j * f / corner)
    expected = 1 / (2 * np.pi * corner) / (1 + (f / corner) ** 2)
    assert datasheet.group_delay(f, h) == pytest.approx(expected, rel=2e-3)


def test_group_delay_of_a_pure_delay_past_many_turns():
    f = np.linspace(1e5, 100e6, 4001)
    delay = 80e-9
    assert datasheet.group_delay(f, np.exp(-2j * np.pi * f * delay)) == pytest.approx(delay, rel=1e-6)


def test_least_typical_greatest(spec):
    values = datasheet.read_values(VALUES, spec)
    assert datasheet.summary(row(spec, "edge"), values["edge"], "case") == pytest.approx((4.04327, 4.83063, 5.8178))
    # the worst position at each corner against a lone maximum
    assert datasheet.summary(row(spec, "ugf_variation"), values["ugf_variation"], "case") == pytest.approx((10.4, 11.5, 15.1))
    # the worst end of mean and 3 sigma against limits on both sides
    assert datasheet.summary(row(spec, "offset"), values["offset"], "case") == pytest.approx((-7.1, -6.4703, 6.0))
    assert datasheet.cell(row(spec, "supply_current"), datasheet.Source("case", "", values)) == "2.23"
    assert datasheet.cell(row(spec, "psrr"), datasheet.Source("case", "", values)) == "50.3 / 50.8 / 51.3"
    assert datasheet.cell(row(spec, "psrr"), datasheet.Source("case", "", None)) == "not run"
    # mismatch samples, each named by its corner and number
    assert datasheet.summary(row(spec, "thd_mismatch"), values["thd_mismatch"], "case") == \
        pytest.approx((-50.6426, -46.5997, -46.5997))


def test_a_row_without_a_corner_fails(spec):
    values = datasheet.read_values(VALUES, spec)
    with pytest.raises(DatasheetError, match="ss_3v0_m40c"):
        datasheet.summary(row(spec, "noise"), {"tt_3v3_27c": [93.2], "ff_3v6_125c": [92.2]}, "case")
    with pytest.raises(DatasheetError, match="no value"):
        datasheet.summary(row(spec, "thd"), values.get("thd", {}), "case")


@pytest.mark.parametrize("text", [
    "",
    "row,corner,value,unit,netlist\nedge,tt_3v3_27c,4.8,MHz,schematic\n",
    "row,where,value,unit,netlist\nedge,tt_3v3_27c,four,MHz,schematic\n",
    "row,where,value,unit,netlist\nedge,tt_3v3_27c,nan,MHz,schematic\n",
    "row,where,value,unit,netlist\nedge,tt_3v3_25c,4.8,MHz,schematic\n",
    "row,where,value,unit,netlist\nedge,tt_3v3_27c,4.8,kHz,schematic\n",
    "row,where,value,unit,netlist\nedges,tt_3v3_27c,4.8,MHz,schematic\n",
    "row,where,value,unit,netlist\nedge,tt_3v3_27c,4.8,MHz\n",
])
def test_garbled_values_fail(spec, tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(path), spec)


def test_missing_inputs_fail(spec, tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(str(tmp_path / "values.csv"), spec)
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_records(str(tmp_path / "thd_amplitude.csv"))
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.run_revision(str(tmp_path))
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.printed(str(tmp_path / "run.log"), "vos_mv")


def test_records_and_logs(tmp_path):
    path = tmp_path / "thd_amplitude.csv"
    path.write_text("amplitude_vpp,thd_db\n0.5,-80\n2.0,-52.1\n")
    assert datasheet.read_records(str(path))[:, 1] == pytest.approx([-80, -52.1])
    for text in ("amplitude,thd\n0.5,-80\n2,-52\n", "amplitude_vpp,thd_db\n0.5,-80\n2.0,\n",
                 "amplitude_vpp,thd_db\n2.0,-52\n0.5,-80\n", "amplitude_vpp,thd_db\n0.5,-80\n"):
        path.write_text(text)
        with pytest.raises(DatasheetError):
            datasheet.read_records(str(path))

    log = tmp_path / "run.log"
    log.write_text("operating point by Newton\nvos_mv = -1.87604\n")
    assert datasheet.printed(str(log), "vos_mv") == pytest.approx(-1.87604)
    log.write_text("vos_mv = -1.87604\nvos_mv = 2.1\n")
    with pytest.raises(DatasheetError):
        datasheet.printed(str(log), "vos_mv")


def test_a_run_from_other_files_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {"signoff/igf.toml": "0" * 64}}))
    with pytest.raises(DatasheetError, match="other files"):
        datasheet.run_revision(str(tmp_path))
    (tmp_path / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.run_revision(str(tmp_path))


def test_make_datasheet_without_a_run_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "tools/datasheet.py", "write", "--run", str(tmp_path / "run"), "--schematic", str(tmp_path),
         "--records", str(tmp_path / "thd.csv"), "--gds", str(tmp_path / "a.gds"), "--layout-python", sys.executable,
         "--out", str(tmp_path / "out")],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "error:" in result.stderr and "report.json" in result.stderr
    assert not (tmp_path / "out").exists()


def test_configuration_without_layouts(tmp_path):
    path = tmp_path / "igf.toml"
    path.write_text(open(os.path.join(ROOT, "signoff", "igf.toml")).read())
    datasheet.without_layouts(str(path))
    plain = datasheet.load_toml(str(path))
    original = datasheet.load_toml(os.path.join(ROOT, "signoff", "igf.toml"))
    assert "cell" in original and "cell" not in plain
    original.pop("cell")
    assert plain == original


def test_the_opamp_netlist_of_a_run_folder(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* igf_opamp, extracted by the project\n"
                                          "* igf_opamp\n.subckt igf_opamp vdd vss nbias pbias inp inn out\n.ends\n")
    datasheet.check_netlist(str(tmp_path), True)
    with pytest.raises(DatasheetError, match="schematic"):
        datasheet.check_netlist(str(tmp_path), False)


def test_a_record_older_than_its_sources_fails(tmp_path):
    path = tmp_path / "thd_amplitude.csv"
    path.write_text("amplitude_vpp,thd_db\n0.5,-80\n2.0,-52.1\n")
    os.utime(path, (0, 0))
    with pytest.raises(DatasheetError):
        datasheet.newer_than_sources(str(path), datasheet.RECORDS_INPUTS)


def test_model_column_from_the_model_bench_and_the_records(spec, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "newer_than_sources", lambda path, sources, root=ROOT: "abc1234")
    run = tmp_path / "run"
    records = tmp_path / "records"
    figures = {"tt_3v3_27c": (4.83, -50.7), "ss_3v0_m40c": (4.04, -47.5), "ff_3v6_125c": (5.82, -49.9)}
    for corner, (edge, thd) in figures.items():
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"edge_err_pct = -0.1\nedge_model_mhz = {edge}\n")
        folder = records / corner
        folder.mkdir(parents=True)
        (folder / "figures.txt").write_text(f"command = make records CORNER={corner}\nthd_2vpp_1mhz_db = {thd}\n")
    values = datasheet.model_values(str(run), str(records), spec)
    assert values["edge"]["ss_3v0_m40c"] == [4.04]
    assert datasheet.summary(row(spec, "thd"), values["thd"], "model") == (-50.7, -50.7, -47.5)
    (records / "ff_3v6_125c" / "figures.txt").unlink()
    with pytest.raises(DatasheetError):
        datasheet.model_values(str(run), str(records), spec)


def test_revision_written_beside_a_record(tmp_path):
    record = tmp_path / "thd_amplitude.csv"
    record.write_text("amplitude_vpp,thd_db\n1,-60\n2,-50\n")
    with pytest.raises(DatasheetError):
        datasheet.recorded_revision(str(record))
    (tmp_path / "figures.txt").write_text("command = make records CORNER=tt_3v3_27c\nrevision = 6dc79a2\n")
    assert datasheet.recorded_revision(str(record)) == "6dc79a2"
    (tmp_path / "figures.txt").write_text("revision = 6dc79a2\nrevision = 1a08a81\n")
    with pytest.raises(DatasheetError):
        datasheet.recorded_revision(str(record))
