import glob
import os
import re
import sys

import pytest

from synth import ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402
import offset_sys  # noqa: E402

NODESET = re.compile(r"^\.nodeset v\(([^)]+)\)=\{(\S+)\}$")
FILTER_DECKS = ["offset.sp", "thd.sp", "bias_check.inc"]


def subcircuits():
    cells = {}
    for path in glob.glob(os.path.join(ROOT, "cells", "*.spice")):
        for name, (ports, elements) in merge_fingers.read_subckts(path).items():
            cells[name] = {"nodes": set(ports), "instances": {}}
            for words in elements:
                if words[0].lower().startswith("x"):
                    pins = [word for word in words[1:] if "=" not in word]
                    cells[name]["nodes"].update(pins[:-1])
                    cells[name]["instances"][words[0]] = pins[-1]
    return cells


def nodesets():
    with open(os.path.join(ROOT, "benches", "nodesets.inc")) as handle:
        return [NODESET.match(line.strip()) for line in handle if line.startswith(".nodeset")]


def test_every_nodeset_line_reads():
    lines = nodesets()
    assert len(lines) > 50
    assert all(lines)


@pytest.mark.parametrize("match", nodesets(), ids=lambda match: match.group(1) if match else "unread")
def test_nodeset_names_a_node_of_the_cells(match):
    cells = subcircuits()
    path = match.group(1).split(".")
    if path == ["out"]:
        return
    assert path[0] == "xf"
    cell = "igf_lpf"
    for instance in path[1:-1]:
        assert instance in cells[cell]["instances"], f"{cell} has no {instance}"
        cell = cells[cell]["instances"][instance]
        assert cell in cells, f"{instance} is a kit device, not a cell"
    assert path[-1] in cells[cell]["nodes"], f"{cell} has no node {path[-1]}"


def test_nodeset_values_are_near_the_supply_range():
    for match in nodesets():
        for setting in (0, 1):
            value = eval(match.group(2), {"vdd": 3.0, "bw": setting})
            assert -0.05 <= value <= 3.05, match.group(0)


@pytest.mark.parametrize("deck", FILTER_DECKS)
def test_filter_decks_take_the_nodesets(deck):
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        text = handle.read()
    assert ".include $ROOT/build/nodesets.inc" in text
    assert not re.search(r"^\.nodeset", text, re.M)
    assert "optran 1 1 1 0 10u 0" in text


def test_filter_decks_name_the_filter_xf():
    for deck in ["offset.sp", "thd.sp", "noise.sp", "ac.sp", "psrr.sp"]:
        with open(os.path.join(ROOT, "benches", deck)) as handle:
            assert re.search(r"^xf vdd 0 in out bw igf_lpf$", handle.read(), re.M), deck


def test_follower_nodesets_use_the_study_deck_names():
    lines = offset_sys.follower_nodesets().splitlines()
    names = [re.match(r"\.nodeset v\(([^)]+)\)", line).group(1) for line in lines]
    assert not any(name.startswith("xf.") for name in names)
    assert {"inp", "out", "nbias", "pbias", "xop.fn1", "xop.xsum.ta", "xrc.mid", "xbias.source"} <= set(names)
    assert not any(name.startswith(("xopa", "xop.xop")) for name in names)


def test_shares_mask_every_device_outside_the_group():
    texts = offset_sys.masked_cells("pmos_pair")
    assert ".subckt igf_replica " in texts["igf_input"]
    assert re.search(r"^xrep .* igf_replica$", texts["igf_opamp"], re.M)
    open_devices = [line.split()[0] for text in texts.values() for line in text.splitlines()
                    if offset_sys.DEVICE.search(line) and "mm_ok=0" not in line and not line.startswith("*")]
    assert sorted(open_devices) == [f"xmp{side}{part}" for side in "12" for part in "abcd"]


def test_shares_cover_every_device_once():
    counted = {}
    for group, (_, keep) in offset_sys.GROUPS.items():
        if group == "all":
            continue
        for cell, text in offset_sys.masked_cells(None).items():
            subckt = None
            for line in text.splitlines():
                words = line.split()
                if words and words[0].lower() == ".subckt":
                    subckt = words[1]
                elif words and offset_sys.DEVICE.search(line.split(";")[0]) and keep(subckt, words[0]):
                    counted[(subckt, words[0])] = counted.get((subckt, words[0]), 0) + 1
    devices = {(subckt, words[0]) for cell, text in offset_sys.masked_cells(None).items()
               for subckt, words in _devices(text)}
    assert set(counted) == devices
    assert set(counted.values()) == {1}


def _devices(text):
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and offset_sys.DEVICE.search(line.split(";")[0]):
            yield subckt, words


def test_drawn_names_follow_the_extracted_opamp():
    import kit
    drawn = {"igf_opamp"}
    assert kit.as_drawn("xf.xopa.xin.csn", drawn) == "xf.xopa.xin_csn"
    assert kit.as_drawn("xcab.xsum.ta", drawn) == "xcab.xsum_ta"
    assert kit.as_drawn("xf.xopa.fn1", drawn) == "xf.xopa.fn1"
    assert kit.as_drawn("xf.xbias.source", drawn) == "xf.xbias.source"
    assert kit.as_drawn("xf.xopa.xin.csn", set()) == "xf.xopa.xin.csn"
    text = ".nodeset v(xf.xopa.xrep.dsn)=1 v(xf.xrca.mid)=2"
    assert kit.drawn_text(text, drawn) == ".nodeset v(xf.xopa.xrep_dsn)=1 v(xf.xrca.mid)=2"


def test_the_drawn_cells_come_from_the_configuration(tmp_path):
    import kit
    config = tmp_path / "igf.toml"
    config.write_text('[library]\ncells = ["igf_bias", "igf_opamp"]\n\n'
                      '[[cell]]\nname = "igf_opamp"\nlayout = "build/gds/igf_opamp.gds"\n')
    assert kit.drawn_cells(str(config)) == {"igf_opamp"}
    assert kit.drawn_cells(os.path.join(ROOT, "signoff", "igf.toml")) <= {"igf_opamp"}
