import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from kit import prepare  # noqa: E402

DECK = os.path.join(ROOT, "benches", "ugf.sp")
NODESET = os.path.join(ROOT, "build", "ugf", "nodeset.inc")
FILTER_NODESETS = os.path.join(ROOT, "build", "nodesets.inc")
FILTER_NODE = re.compile(r"^\.nodeset v\((xf\.\S+)\)=(\S+)$")
# the bench's copies of the filter's blocks
COPIES = {
    "xf.xopa": ["xcaa", "xcba", "xcea", "xcua"], "xf.xopb": ["xcab", "xcbb", "xceb", "xcub"],
    "xf.xrca": ["xcarca", "xcbrca", "xcerca", "xcurca"], "xf.xrcb": ["xcarcb", "xcbrcb", "xcercb", "xcurcb"],
    "xf.xbias": ["xbias"], "xf.xbw": ["xbw"], "xf.nbias": ["nbias"], "xf.pbias": ["pbias"],
    "xf.sn": ["sn"], "xf.sp": ["sp"],
}
MARGIN = 0.2
STEP = 0.025
# The 10 MHz setting takes every other point. Its narrowest feature in the 5 MHz setting's
# sweeps, the hand-over bump, is about 0.2 V wide at its half height, four times that step.
STEP_10M = 0.05

SWEEP_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcm {middle:.4f} {top:.4f} {step}
wrdata sweep_up.txt all
dc vcm {middle:.4f} {bottom:.4f} -{step}
wrdata sweep_down.txt all
.endc
.end
"""


def required(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"error: {name} is not set; this script runs as the ugf command bench")
    return value


def filter_nodesets(instances):
    """the whole filter's nodesets, each node of xf's instance renamed to the deck's copies of it"""
    # Newton finds no path from a distant start at ss_3v0_m40c for the six opamps of the ugf
    # bench, and these nodesets pass through the filter's operating point at every locked corner
    # in either setting
    lines = []
    with open(FILTER_NODESETS) as handle:
        for line in handle:
            match = FILTER_NODE.match(line.strip())
            if not match:
                continue
            node, value = match.groups()
            for source, copies in instances.items():
                if node == source or node.startswith(source + "."):
                    lines += [f".nodeset v({copy}{node[len(source):]})={value}" for copy in copies]
    if not lines:
        sys.exit(f"error: {FILTER_NODESETS} holds no nodeset of {', '.join(instances)}; make build writes it")
    return lines


def bw_nodesets(prefix):
    """the whole filter's nodesets of igf_bw and its levels, for an instance named prefix + xbw"""
    return filter_nodesets({"xf.xbw": [prefix + "xbw"], "xf.sn": [prefix + "sn"], "xf.sp": [prefix + "sp"]})


def split_deck(text):
    lines = text.splitlines()[1:]
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    circuit = [line.replace("$ROOT", ROOT) for line in lines[:start] if "nodeset.inc" not in line]
    return circuit, lines[start:]


def run(folder, environment, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    with open(log) as handle:
        output = handle.read()
    failed = result.returncode != 0 or any(line.lower().startswith("error") for line in output.splitlines())
    return failed, log, output


RAMP_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {interval:.4g} {stop:.4g} 0 {maximum:.4g}
linearize
wrdata sweep_ramp.txt all
.endc
.end
"""
# the ramp's rate in V/s, 10 mV per us, slow against the followers' settling
RATE = 1e4
HOLD = 10e-6
VCM = re.compile(r"^vcm cm 0 \S+$")


def ramp_points(path, grid, top, start):
    """node voltages at each grid level of a ramp that falls from top at time start"""
    with open(path) as handle:
        names = handle.readline().split()
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)) or len(rows) < len(grid):
        sys.exit(f"error: {path} is garbled, short or holds a non-finite value")
    keep = [index for index, name in enumerate(names)
            if index > 0 and "#" not in name and not name.lower().startswith("n.") and name.lower() != "time"]
    times = start + (top - np.array(grid)) / RATE
    if times[0] > rows[-1, 0]:
        sys.exit(f"error: {path} ends before the ramp reaches {grid[0]} V")
    return {level: {names[index]: float(np.interp(moment, rows[:, 0], rows[:, index])) for index in keep}
            for level, moment in zip(grid, times)}


def read_sweep(path):
    with open(path) as handle:
        names = handle.readline().split()
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        sys.exit(f"error: {path} is garbled or holds a non-finite value")

    # nodes of the netlist only, no device-internal nodes or branch currents
    keep = [index for index, name in enumerate(names)
            if index > 0 and "#" not in name and not name.lower().startswith("n.")]
    return {round(row[0], 4): {names[index]: row[index] for index in keep} for row in rows}


def main():
    folder = required("SIGNOFF_DIR")
    header = required("SIGNOFF_HEADER")
    netlist = required("SIGNOFF_NETLIST")
    vdd = float(required("SIGNOFF_VDD"))
    setting = float(os.environ.get("SIGNOFF_BW", "0"))
    step = STEP_10M if setting else STEP
    environment = prepare(folder)
    with open(DECK) as handle:
        circuit, control = split_deck(handle.read())
    prologue = [f".include {header}", f".include {netlist}"] + circuit + [f".param bw={setting:g}"]

    # operating points of the whole range from one slow ramp of the common mode, from mid-supply
    # up to the top and down to the bottom, in one transient. A DC sweep of the bench needed a
    # transient operating point at nearly every step with the first igf_bw (Design failures).
    total = int(round((vdd - 2 * MARGIN) / step)) + 1
    grid = [round(MARGIN + step * index, 4) for index in range(total)]
    middle = grid[total // 2]
    copied = filter_nodesets(COPIES)
    named = {line.split(")=")[0] for line in copied}
    with open(NODESET) as handle:
        typical = [line.strip() for line in handle if line.startswith(".nodeset") and line.split(")=")[0] not in named]
    top, bottom = grid[-1], grid[0]
    start = HOLD + (top - middle) / RATE
    stop = start + (top - bottom) / RATE
    source = f"vcm cm 0 pwl(0 {middle} {HOLD:.4g} {middle} {start:.6g} {top} {stop:.6g} {bottom})"
    ramped = [source if VCM.match(line) else line for line in prologue]
    if ramped == prologue:
        sys.exit(f"error: {DECK} has no source vcm to ramp")
    # the run holds the bottom for a while, so the last grid level lies inside the record
    sweep = "\n".join(["* common-mode ramp for nodesets, written by benches/ugf_run.py"] + typical
                       + ramped + copied) + "\n" + RAMP_CONTROL.format(interval=step / RATE, maximum=step / RATE / 4,
                                                                         stop=stop + HOLD)
    failed, log, output = run(folder, environment, "ugf_sweep", sweep)
    if failed:
        sys.stderr.write(output[-3000:])
        sys.exit(f"error: the common-mode ramp failed, see {log}")
    points = ramp_points(os.path.join(folder, "sweep_ramp.txt"), grid, top, start)

    def point_deck(index):
        nodesets = [f".nodeset v({node})={value:.6g}" for node, value in sorted(points[grid[index]].items())]
        body = control[:1] + [f"set points = ( {index} )", f"let grid_step = {step}"] + control[1:]
        return "\n".join([f"* ugf point {index}, written by benches/ugf_run.py"] + prologue + nodesets + body) + "\n"

    # IGF_JOBS caps the parallel points where other runs share the machine
    workers = int(os.environ.get("IGF_JOBS", "0")) or max(1, min(4, (os.cpu_count() or 2) // 2))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {index: pool.submit(run, folder, environment, f"ugf_point_{index}", point_deck(index))
                for index in range(total)}
        results = {index: job.result() for index, job in jobs.items()}
    for index in range(total):
        failed, log, output = results[index]
        reports = [line for line in output.splitlines() if line.startswith(("point ", "error"))]
        sys.stderr.write("\n".join(reports) + "\n")
        if failed:
            sys.exit(f"error: ugf point {index} failed, see {log}")

    for position, extra in (("a", []), ("b", []), ("b5", ["--margin-only"]), ("bu", ["--margin-only"])):
        command = [sys.executable, "-m", "measure.ugf", "--position", position,
                   "--grid", str(MARGIN), str(step), "--vdd", str(vdd)] + extra
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=folder))
        sys.stdout.write(result.stdout)
        if result.returncode != 0:
            sys.exit(result.stderr.strip() or f"error: measure.ugf failed for position {position}")


if __name__ == "__main__":
    main()
