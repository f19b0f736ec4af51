import os
import sys

from synth import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
import inp_cap_run  # noqa: E402


def test_reading_matches_its_deck():
    with open(os.path.join(ROOT, "benches", "inp_cap.sp")) as handle:
        echo = next(line for line in handle if "capacitance at point" in line)
    printed = echo.split('"')[1].replace("$point", "7").replace("$&cap_ff", "12.5")
    match = inp_cap_run.READING.match(printed)
    assert match and match.groups() == ("7", "12.5")


def test_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    try:
        inp_cap_run.main()
    except SystemExit as error:
        assert "SIGNOFF_DIR" in str(error.code)
    else:
        raise AssertionError("the bench ran without its run folder")
