import concurrent.futures
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from kit import prepare  # noqa: E402

DECK = os.path.join(ROOT, "benches", "ugf.sp")
NODESET = os.path.join(ROOT, "build", "ugf", "nodeset.inc")
MARGIN = 0.2
STEP = 0.025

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
    environment = prepare(folder)
    with open(DECK) as handle:
        circuit, control = split_deck(handle.read())
    prologue = [f".include {header}", f".include {netlist}"] + circuit

    # operating points of the whole sweep by continuation, which is fast and sure where
    # an operating point from scratch at each point often needs source stepping
    total = int(round((vdd - 2 * MARGIN) / STEP)) + 1
    grid = [round(MARGIN + STEP * index, 4) for index in range(total)]
    middle = grid[total // 2]
    sweep = "\n".join(["* common-mode sweep for nodesets, written by benches/ugf_run.py", f".include {NODESET}"]
                      + prologue) + "\n" + SWEEP_CONTROL.format(middle=middle, top=grid[-1], bottom=grid[0], step=STEP)
    failed, log, output = run(folder, environment, "ugf_sweep", sweep)
    if failed:
        sys.stderr.write(output[-3000:])
        sys.exit(f"error: the common-mode sweep failed, see {log}")
    points = read_sweep(os.path.join(folder, "sweep_up.txt"))
    points.update(read_sweep(os.path.join(folder, "sweep_down.txt")))
    missing = [value for value in grid if value not in points]
    if missing:
        sys.exit(f"error: the sweep has no operating point at {missing[0]} V")

    def point_deck(index):
        nodesets = [f".nodeset v({node})={value:.6g}" for node, value in sorted(points[grid[index]].items())]
        body = control[:1] + [f"set points = ( {index} )"] + control[1:]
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

    for position, extra in (("a", []), ("b", []), ("bu", ["--margin-only"])):
        command = [sys.executable, "-m", "measure.ugf", "--position", position,
                   "--grid", str(MARGIN), str(STEP), "--vdd", str(vdd)] + extra
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=folder))
        sys.stdout.write(result.stdout)
        if result.returncode != 0:
            sys.exit(result.stderr.strip() or f"error: measure.ugf failed for position {position}")


if __name__ == "__main__":
    main()
