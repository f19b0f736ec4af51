import argparse
import csv
import dataclasses
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure.data import MeasureError, read_wrdata  # noqa: E402
from measure.ugf import measure_point  # noqa: E402
from ugf_run import MARGIN as UGF_MARGIN, STEP as UGF_STEP  # noqa: E402

CONFIG = "signoff/igf.toml"
TYPICAL = "tt_3v3_27c"
GENERATOR = "tools/datasheet.py"
PNG_LIMIT = 200_000
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RECORDS_HEADER = ["amplitude_vpp", "thd_db"]

# rows that the model bench also gives on the model opamp: row, printed figure
MODEL_FIGURES = {"edge": "edge_model_mhz"}

# rows that the model's records give at each corner: row, figure in figures.txt
RECORD_FIGURES = {"thd": "thd_2vpp_1mhz_db"}

# what a run reads beyond the files that signoff hashes: a run older than their last commit is stale
RUN_INPUTS = ["benches", "cells", "layout", "measure", "model", "signoff", "tools", ":!tools/datasheet.py"]
RECORDS_INPUTS = ["benches", "cells", "layout", "measure", "model", "signoff", "tools/kit.py", "tools/model_records.py"]


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    corners: list
    low: float = None
    high: float = None
    samples: int = 0
    stretch: bool = False

    def limit(self):
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:g}")
        if self.high is not None:
            words.append(f"at most {self.high:g}")
        text = " and ".join(words)
        return f"{text} (stretch)" if self.stretch else text


@dataclasses.dataclass
class Spec:
    corners: dict
    rows: list


def number(value):
    text = f"{value:#.3g}"
    if "e" in text:
        return f"{value:.3g}"
    return text.rstrip(".")


def load_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None


def load_spec(root=ROOT, config=CONFIG):
    own = load_toml(os.path.join(root, config))
    included = load_toml(os.path.join(root, own["include"])) if "include" in own else {}
    corners = {corner["name"]: corner for corner in included.get("corner", []) + own.get("corner", [])}
    if TYPICAL not in corners:
        raise DatasheetError(f"{config} has no corner {TYPICAL}")
    rows = []
    for entry in included.get("spec", []) + own.get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        rows.append(Row(
            name=entry["name"], bench=bench, figure=figure, unit=entry.get("unit", ""),
            about=entry.get("about", entry["name"]), corners=entry.get("corners", list(corners)),
            low=entry.get("min"), high=entry.get("max"), samples=entry.get("samples", 0),
            stretch=entry.get("stretch", False),
        ))
    return Spec(corners, rows)


def plan(spec):
    """(bench, corner, samples) for every run that the rows need"""
    runs = {}
    for row in spec.rows:
        for corner in row.corners:
            key = (row.bench, corner)
            runs[key] = max(runs.get(key, 0), row.samples)
    return [(bench, corner, samples) for (bench, corner), samples in runs.items()]


# values.csv

def read_values(path, spec):
    """values by row and corner; every line must parse"""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    units = {row.name: row.unit for row in spec.rows}
    values = {}
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {index}: {len(line)} fields, {len(VALUES_HEADER)} expected")
        name, where, text, unit, _ = line
        corner = re.split(r"[,\s]", where.strip())[0]
        if name not in units:
            raise DatasheetError(f"{path}, line {index}: no row {name!r} in {CONFIG}")
        if corner not in spec.corners:
            raise DatasheetError(f"{path}, line {index}: {where!r} names no corner of {CONFIG}")
        if unit != units[name]:
            raise DatasheetError(f"{path}, line {index}: unit {unit!r}, the row's is {units[name]!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {index}: value {text!r} is not a number") from None
        if not np.isfinite(value):
            raise DatasheetError(f"{path}, line {index}: value {text!r} is not finite")
        values.setdefault(name, {}).setdefault(corner, []).append(value)
    return values


def worst(row, numbers):
    """the value nearest to failing its limits, as the table of signoff reports it"""
    if row.low is not None and row.high is not None:
        return min(numbers, key=lambda value: min(value - row.low, row.high - value))
    if row.low is not None:
        return min(numbers)
    return max(numbers)


def summary(row, by_corner, source):
    """least, typical and greatest over the row's corners, of each corner's worst value"""
    missing = [corner for corner in row.corners if corner not in by_corner]
    if missing:
        raise DatasheetError(f"{source}: row {row.name} has no value at {', '.join(missing)}")
    per_corner = {corner: worst(row, by_corner[corner]) for corner in row.corners}
    numbers = list(per_corner.values())
    return min(numbers), per_corner.get(TYPICAL), max(numbers)


# run folders

def printed(path, name):
    """the one 'name = number' line of a log"""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", handle.read(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines '{name} = ...', one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise DatasheetError(f"{path}: {name} is not finite")
    return value


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: missing")
    return folder


def check_netlist(folder, extracted):
    """the opamp in a run folder must be the extracted one for RUN and the schematic for SCHEMATIC"""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    if not re.search(r"^\.subckt igf_opamp\s", text, re.M | re.I):
        raise DatasheetError(f"{path}: holds no igf_opamp")
    found = bool(re.search(r"^\* igf_opamp, extracted", text, re.M))
    if found != extracted:
        wanted = "extracted" if extracted else "schematic"
        raise DatasheetError(f"{path}: igf_opamp is not the {wanted} netlist")


def samples(run, bench, corner, count, name):
    values = []
    for sample in range(1, count + 1):
        folder = os.path.join(run, "spec", bench, f"{corner}_sample_{sample}")
        values.append(printed(os.path.join(folder, "run.log"), name))
    beyond = os.path.join(run, "spec", bench, f"{corner}_sample_{count + 1}")
    if os.path.exists(beyond):
        raise DatasheetError(f"{beyond}: more samples than the {count} of the row")
    return np.array(values)


def group_delay(f, h):
    f = np.asarray(f, float)
    phase = np.unwrap(np.angle(np.asarray(h)))
    return -np.gradient(phase, 2 * np.pi * f)


def ugf_curve(folder, position, vdd):
    count = int(round((vdd - 2 * UGF_MARGIN) / UGF_STEP)) + 1
    beyond = os.path.join(folder, f"ugf_{position}_{count}.txt")
    if os.path.exists(beyond):
        raise DatasheetError(f"{beyond}: beyond the {count} points of the grid at {vdd} V")
    points = []
    for index in range(count):
        cm, ugf, _ = measure_point(os.path.join(folder, f"ugf_{position}_{index}.txt"))
        expected = UGF_MARGIN + UGF_STEP * index
        if abs(cm - expected) > 1e-3:
            raise DatasheetError(f"{folder}: point {index} of {position} is at {cm:.4g} V, {expected:.4g} V expected")
        points.append((cm, ugf))
    return np.array(points)


def read_records(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing (make records writes it)")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [word.strip() for word in lines[0]] != RECORDS_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(RECORDS_HEADER)}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]], float)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2:
        raise DatasheetError(f"{path}: two columns and at least two rows expected")
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: amplitudes are not ascending")
    return table


# revisions

def git(*args, root=ROOT):
    result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout.strip()


def run_revision(run, root=ROOT):
    """the checkout's revision, if the run read exactly its files"""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing (signoff run writes it)")
    try:
        with open(path) as handle:
            report = json.load(handle)
        inputs = report["inputs"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: garbled ({error})") from None
    if not inputs:
        raise DatasheetError(f"{path}: lists no inputs")
    changed = []
    for name, digest in inputs.items():
        file = os.path.join(root, name)
        if not os.path.isfile(file):
            changed.append(name)
            continue
        with open(file, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(name)
    if changed:
        raise DatasheetError(f"{run} was made from other files than this checkout's: {', '.join(sorted(changed)[:6])}")
    local = git("status", "--porcelain", "--", *inputs, root=root)
    if local:
        raise DatasheetError(f"{run} read files with changes not committed:\n{local}")
    return newer_than_sources(path, RUN_INPUTS, root), verdict


def stamped_revision(folder):
    path = os.path.join(folder, "revision")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing (make schematic-values writes it)")
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != 1:
        raise DatasheetError(f"{path}: one revision expected")
    return words[0]


def newer_than_sources(path, sources, root=ROOT):
    """HEAD, if the file was made after the last commit to its sources and none has local changes"""
    local = git("status", "--porcelain", "--", *sources, root=root)
    if local:
        raise DatasheetError(f"the sources of {path} have changes not committed:\n{local}")
    changed = int(git("log", "-1", "--format=%ct", "--", *sources, root=root) or 0)
    if os.path.getmtime(path) < changed:
        raise DatasheetError(f"{path} is older than the last commit to its sources; make it again")
    return git("rev-parse", "--short", "HEAD", root=root)


def layout_size(python, gds, cell="igf_opamp"):
    if not os.path.isfile(gds):
        raise DatasheetError(f"{gds}: missing (make build writes it)")
    script = ("import sys\nimport klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "cell = layout.cell(sys.argv[2])\nif cell is None:\n    sys.exit('no cell ' + sys.argv[2])\n"
              "box = cell.dbbox()\nprint(box.width(), box.height())\n")
    result = subprocess.run([python, "-c", script, gds, cell], capture_output=True, text=True)
    try:
        width, height = (float(word) for word in result.stdout.split())
    except ValueError:
        raise DatasheetError(f"{python} could not read {gds}: {result.stderr.strip()}") from None
    return width, height


# sources of the table

@dataclasses.dataclass
class Source:
    title: str
    run: str
    values: dict = None


def run_folders(run, bench, corner):
    """the corner's plain run and its mismatch samples"""
    base = os.path.join(run, "spec", bench)
    found = [os.path.join(base, name) for name in sorted(os.listdir(base))
             if name == corner or name.startswith(f"{corner}_sample_")] if os.path.isdir(base) else []
    if not found:
        raise DatasheetError(f"{base}: no run at {corner}")
    return found


def check_netlists(run, spec, extracted, place=lambda run, bench, corner: run):
    for bench, corner, _ in plan(spec):
        for folder in run_folders(place(run, bench, corner), bench, corner):
            check_netlist(folder, extracted)


def schematic_place(folder, bench, corner):
    return os.path.join(folder, f"{bench}.{corner}")


def schematic_values(folder, spec):
    check_netlists(folder, spec, False, schematic_place)
    values = {}
    for bench, corner, _ in plan(spec):
        part = read_values(os.path.join(schematic_place(folder, bench, corner), "spec", "values.csv"), spec)
        for name, by_corner in part.items():
            if corner in by_corner:
                values.setdefault(name, {})[corner] = by_corner[corner]
    return values


def recorded_revision(records):
    """the revision that tools/model_records.py wrote beside a record"""
    path = os.path.join(os.path.dirname(os.path.abspath(records)), "figures.txt")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing (make records writes it)")
    with open(path) as handle:
        found = re.findall(r"^revision = (\S+)\s*$", handle.read(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines 'revision = ...', one expected")
    return found[0]


def model_values(run, records, spec):
    """the model bench's figures from the run, and the records' from each corner's folder beside records"""
    values = {}
    for row in spec.rows:
        if row.name in MODEL_FIGURES:
            values[row.name] = {corner: [printed(os.path.join(bench_folder(run, "model", corner), "command.log"),
                                                 MODEL_FIGURES[row.name])] for corner in row.corners}
        if row.name in RECORD_FIGURES:
            values[row.name] = {}
            for corner in row.corners:
                path = os.path.join(records, corner, "figures.txt")
                if not os.path.isfile(path):
                    raise DatasheetError(f"{path}: missing (make records CORNER={corner} writes it)")
                newer_than_sources(path, RECORDS_INPUTS)
                values[row.name][corner] = [printed(path, RECORD_FIGURES[row.name])]
    return values


# output

def cell(row, source):
    if source.values is None:
        return "not run"
    if row.name not in source.values:
        return ""
    least, typical, greatest = summary(row, source.values[row.name], source.title)
    if len(row.corners) == 1:
        return number(typical if typical is not None else least)
    middle = number(typical) if typical is not None else "none"
    return f"{number(least)} / {middle} / {number(greatest)}"


def escape(text):
    return re.sub(r"([\\|*`%])", r"\\\1", text)


def rows_rst(spec, sources):
    lines = [f".. generated by {GENERATOR} (make datasheet); not to be edited", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 14 8" + " 15" * len(sources), "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {source.title} (run {index})" for index, source in enumerate(sources, start=1)]
    for row in spec.rows:
        lines += [f"   * - ``{row.name}``: {escape(row.about)}", f"     - {row.limit()}", f"     - {escape(row.unit)}".rstrip()]
        lines += [f"     - {cell(row, source)}".rstrip() for source in sources]
    lines += ["", "Each cell gives the least / typical / greatest value over the row's corners "
              f"(typical is {TYPICAL}), or the one value of a row that names one corner. "
              "Where a bench prints several values at one corner (both filter positions, or the "
              "two ends of mean and 3 sigma), the one nearest to its limit is taken. "
              "The runs are:", ""]
    lines += [f"{index}. {source.title}: {source.run}" for index, source in enumerate(sources, start=1)]
    return "\n".join(lines) + "\n"


def figure_rst(name, caption):
    return f".. figure:: datasheet/{name}\n   :width: 90%\n\n   {caption}\n"


def save(figure, path, description):
    figure.text(0.99, 0.005, f"generated by {GENERATOR}", fontsize=6, color="grey", ha="right", va="bottom")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": GENERATOR, "Description": description.replace("``", "")})
    size = os.path.getsize(path)
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, more than {PNG_LIMIT}")


CORNER_COLOURS = ["tab:blue", "tab:red", "tab:green"]


def plots(out, run, run_name, records, records_name, spec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.ticker
    import matplotlib.pyplot as plt

    corners = list(spec.corners)
    colour = dict(zip(corners, CORNER_COLOURS))
    made = f"generated by {GENERATOR} from {run_name}"
    parts = []

    # filter response
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6.5))
    for corner in corners:
        response = read_wrdata(os.path.join(bench_folder(run, "ac", corner), "response.txt"))
        f, h = response.scale, response["h"]
        top.semilogx(f, 20 * np.log10(np.abs(h)), color=colour[corner], label=corner)
        inside = f <= 20e6
        bottom.semilogx(f[inside], group_delay(f, h)[inside] * 1e9, color=colour[corner], label=corner)
    top.set_ylim(-80, 5)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("group delay (ns)")
    for axes in (top, bottom):
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend()
    save(figure, os.path.join(out, "response.png"), made)
    parts.append(figure_rst("response.png", "Filter gain and group delay from the source, ahead of its "
                            f"50 ohm resistor, to out, ac bench, extracted opamp, {made}."))

    # unity-gain frequency over common mode
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner in corners:
        folder = bench_folder(run, "ugf", corner)
        for position, style in (("a", "-"), ("b", "--")):
            curve = ugf_curve(folder, position, spec.corners[corner]["vdd"])
            axes.plot(curve[:, 0], curve[:, 1] / 1e6, style, color=colour[corner],
                      label=f"{corner}, {position.upper()}")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("unity-gain frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small", ncol=3, loc="lower center", bbox_to_anchor=(0.5, 1.0))
    save(figure, os.path.join(out, "ugf.png"), made)
    parts.append(figure_rst("ugf.png", "Open-loop unity-gain frequency of the opamp in filter position A "
                            "(solid) and B (dashed) against its input common mode, ugf bench, "
                            f"extracted opamp, {made}."))

    # supply rejection
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in corners:
        table = read_wrdata(os.path.join(bench_folder(run, "psrr", corner), "psrr.txt"))
        axes.semilogx(table.scale, -20 * np.log10(np.abs(table["v(out)"])), color=colour[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, os.path.join(out, "psrr.png"), made)
    parts.append(figure_rst("psrr.png", "Rejection from vdd to out, psrr bench, extracted opamp, "
                            f"{made}."))

    # output noise
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in corners:
        table = read_wrdata(os.path.join(bench_folder(run, "noise", corner), "noise.txt"))
        axes.loglog(table.scale, table["noise1.onoise_spectrum"].real * 1e9, color=colour[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, os.path.join(out, "noise.png"), made)
    parts.append(figure_rst("noise.png", "Output noise density, noise bench, extracted opamp, "
                            f"{made}."))

    # offset over the seeds
    offset = next(row for row in spec.rows if row.name == "offset")
    figure, axes = plt.subplots(figsize=(7, 4))
    every = {corner: samples(run, offset.bench, corner, offset.samples, offset.figure) for corner in offset.corners}
    edges = np.linspace(min(map(np.min, every.values())), max(map(np.max, every.values())), 16)
    for corner, values in every.items():
        axes.hist(values, bins=edges, histtype="step", linewidth=1.5, color=colour[corner],
                  label=f"{corner}, mean {values.mean():.2f} mV, sigma {values.std(ddof=1):.2f} mV")
    axes.set_xlabel("output offset (mV)")
    axes.set_ylabel("seeds")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    save(figure, os.path.join(out, "offset.png"), made)
    parts.append(figure_rst("offset.png", f"Output offset of the {offset.samples} mismatch seeds of the "
                            f"offset row at each corner, offset bench, extracted opamp, {made}."))

    # distortion against amplitude on the model
    figure, axes = plt.subplots(figsize=(7, 4))
    thd = next(row for row in spec.rows if row.name == "thd")
    axes.plot(records[:, 0], records[:, 1], "o-", color=colour[TYPICAL], label="model")
    axes.axhline(thd.high, color="grey", linestyle=":", label="limit of the thd row, at 2 Vpp")
    axes.legend()
    axes.set_xlabel("amplitude (Vpp)")
    axes.set_ylabel("THD at 1 MHz (dBc)")
    axes.grid(True, linewidth=0.3)
    save(figure, os.path.join(out, "thd_amplitude.png"), f"generated by {GENERATOR} from {records_name}")
    parts.append(figure_rst("thd_amplitude.png", "THD (harmonics 2 to 5) of a 1 MHz sine against its "
                            f"amplitude at {TYPICAL}, behavioural model of the opamp with parameters "
                            f"extracted at that corner, generated by {GENERATOR} from {records_name}."))

    header = f".. generated by {GENERATOR} (make datasheet); not to be edited\n\n"
    return header + "\n".join(parts)


def picture_revision(root=ROOT, picture="doc/igf_opamp.png", script="layout/igf_opamp.py"):
    """the revision that committed the layout picture, which must be newer than the layout script"""
    local = git("status", "--porcelain", "--", picture, script, root=root)
    if local:
        raise DatasheetError(f"changes not committed:\n{local}")
    drawn, revision = git("log", "-1", "--format=%ct %h", "--", picture, root=root).split()
    changed = git("log", "-1", "--format=%ct", "--", script, root=root)
    if int(changed) > int(drawn):
        raise DatasheetError(f"{picture} is older than {script}; run make layout-png and commit it")
    return revision


def layout_rst(size, revision, picture):
    width, height = size
    return (f".. generated by {GENERATOR} (make datasheet); not to be edited\n\n"
            f"The drawn opamp (cell igf_opamp) is {width:.1f} by {height:.1f} um, read from "
            f"build/gds/igf_opamp.gds of revision {revision} by KLayout.\n\n"
            ".. figure:: igf_opamp.png\n   :width: 90%\n\n"
            "   The drawn opamp, layout script layout/igf_opamp.py, drawn by ``make layout-png`` "
            f"at revision {picture}.\n")


def write(args):
    spec = load_spec()
    revision, verdict = run_revision(args.run)
    run_name = f"``signoff run {CONFIG}`` at revision {revision} (verdict {verdict})"
    check_netlists(args.run, spec, True)

    sources = [Source("Extracted opamp", run_name, read_values(os.path.join(args.run, "spec", "values.csv"), spec))]
    if os.path.isdir(args.schematic):
        made = stamped_revision(args.schematic)
        sources.append(Source("Schematic", f"``make schematic-values``, which runs ``signoff sim {CONFIG} "
                              f"BENCH --corner CORNER --schematic`` for every row in a clone of revision {made} "
                              "whose configuration gives igf_opamp no layout",
                              schematic_values(args.schematic, spec)))
    else:
        print(f"datasheet: {args.schematic} is missing, so the schematic column reads 'not run' "
              "(make schematic-values makes it)")
        sources.append(Source("Schematic", "not run", None))
    records = read_records(args.records)
    newer_than_sources(args.records, RECORDS_INPUTS)
    records_name = f"``make records`` at revision {recorded_revision(args.records)}"
    everywhere = os.path.dirname(os.path.dirname(os.path.abspath(args.records)))
    sources.append(Source("Model", f"the model bench (edge_model_mhz) of the same ``signoff run {CONFIG}`` "
                          f"at revision {revision} for the edge, and {records_name} at each corner for THD",
                          model_values(args.run, everywhere, spec)))
    size = layout_size(args.layout_python, args.gds)

    # everything is made in a scratch folder first, so a failure leaves the old datasheet whole
    parent = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(parent, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=".datasheet.", dir=parent)
    try:
        texts = {
            "rows.rst": rows_rst(spec, sources),
            "curves.rst": plots(scratch, args.run, run_name, records, records_name, spec),
            "layout.rst": layout_rst(size, git("rev-parse", "--short", "HEAD"), picture_revision()),
        }
        for name, text in texts.items():
            with open(os.path.join(scratch, name), "w") as handle:
                handle.write(text)
        os.makedirs(args.out, exist_ok=True)
        for name in sorted(os.listdir(scratch)):
            os.replace(os.path.join(scratch, name), os.path.join(args.out, name))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    print(f"datasheet: wrote {', '.join(sorted(os.listdir(args.out)))} into {args.out}")


def without_layouts(path):
    """the configuration with its [[cell]] tables taken out, and nothing else changed"""
    with open(path) as handle:
        text = handle.read()
    plain = re.sub(r"(?ms)^\[\[cell\]\]\n.*?(?=^\[)", "", text)
    before, after = tomllib.loads(text), tomllib.loads(plain)
    before.pop("cell", None)
    if after != before:
        raise DatasheetError(f"{path}: taking out [[cell]] changed more than the cells")
    with open(path, "w") as handle:
        handle.write(plain)


def check_schematic(args):
    spec = load_spec()
    stamped_revision(args.folder)
    values = schematic_values(args.folder, spec)
    for row in spec.rows:
        summary(row, values.get(row.name, {}), args.folder)
    print(f"datasheet: {args.folder} holds every row at its corners")


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write")
    writer.add_argument("--run", required=True)
    writer.add_argument("--schematic", required=True)
    writer.add_argument("--records", required=True)
    writer.add_argument("--gds", required=True)
    writer.add_argument("--layout-python", required=True)
    writer.add_argument("--out", required=True)
    planner = commands.add_parser("plan")
    planner.add_argument("benches", nargs="*", help="these benches only")
    config = commands.add_parser("without-layouts")
    config.add_argument("config")
    checker = commands.add_parser("check-schematic")
    checker.add_argument("folder")
    args = parser.parse_args()
    try:
        if args.command == "write":
            write(args)
        elif args.command == "plan":
            spec = load_spec()
            unknown = set(args.benches) - {row.bench for row in spec.rows}
            if unknown:
                raise DatasheetError(f"no row runs {', '.join(sorted(unknown))}")
            for bench, corner, count in plan(spec):
                if bench in args.benches or not args.benches:
                    print(bench, corner, count)
        elif args.command == "without-layouts":
            without_layouts(args.config)
        else:
            check_schematic(args)
    except (DatasheetError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
