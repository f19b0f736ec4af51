import concurrent.futures
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ugf_run  # noqa: E402
from kit import drawn_cells, drawn_text, prepare  # noqa: E402

DECK = os.path.join(ROOT, "benches", "inp_cap.sp")
MARGIN = 0.2
STEP = 0.025
READING = re.compile(r"^capacitance at point (\d+): (\S+) fF")

# the ugf bench's sweep, with the transient fallback of the operating point turned off
SWEEP_CONTROL = ugf_run.SWEEP_CONTROL.replace("set wr_vecnames\n", "set wr_vecnames\noptran 1 1 1 0 10u 0\n")


def main():
    folder = ugf_run.required("SIGNOFF_DIR")
    header = ugf_run.required("SIGNOFF_HEADER")
    netlist = ugf_run.required("SIGNOFF_NETLIST")
    vdd = float(ugf_run.required("SIGNOFF_VDD"))
    environment = prepare(folder)
    with open(DECK) as handle:
        circuit, control = ugf_run.split_deck(drawn_text(handle.read(), drawn_cells()))
    prologue = [f".include {header}", f".include {netlist}"] + circuit + ugf_run.bw_nodesets("")

    # every point starts from the sweep's solution, since an operating point from
    # scratch fails at some common modes at ss_3v0_m40c
    total = int(round((vdd - 2 * MARGIN) / STEP)) + 1
    grid = [round(MARGIN + STEP * index, 4) for index in range(total)]
    middle = grid[total // 2]
    sweep = "\n".join(["* common-mode sweep for nodesets, written by benches/inp_cap_run.py"] + prologue) + "\n" \
        + SWEEP_CONTROL.format(middle=middle, top=grid[-1], bottom=grid[0], step=STEP)
    failed, log, output = ugf_run.run(folder, environment, "inp_cap_sweep", sweep)
    if failed:
        sys.stderr.write(output[-3000:])
        sys.exit(f"error: the common-mode sweep failed, see {log}")
    points = ugf_run.read_sweep(os.path.join(folder, "sweep_up.txt"))
    points.update(ugf_run.read_sweep(os.path.join(folder, "sweep_down.txt")))
    missing = [value for value in grid if value not in points]
    if missing:
        sys.exit(f"error: the sweep has no operating point at {missing[0]} V")

    own = [line for line in prologue if not line.lower().startswith(".nodeset")]

    def point_deck(index):
        nodesets = [f".nodeset v({node})={value:.6g}" for node, value in sorted(points[grid[index]].items())]
        body = control[:1] + [f"set points = ( {index} )"] + control[1:]
        return "\n".join([f"* inp capacitance point {index}, written by benches/inp_cap_run.py"]
                         + own + nodesets + body) + "\n"

    workers = int(os.environ.get("IGF_JOBS", "0")) or max(1, min(4, (os.cpu_count() or 2) // 2))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {index: pool.submit(ugf_run.run, folder, environment, f"inp_cap_point_{index}", point_deck(index))
                for index in range(total)}
        results = {index: job.result() for index, job in jobs.items()}

    readings = {}
    for index in range(total):
        failed, log, output = results[index]
        if failed:
            sys.exit(f"error: inp capacitance point {index} failed, see {log}")
        for line in output.splitlines():
            match = READING.match(line)
            if match and int(match.group(1)) == index:
                readings[index] = float(match.group(2))
        if index not in readings or not math.isfinite(readings[index]):
            sys.exit(f"error: inp capacitance point {index} printed no reading, see {log}")

    low = min(readings, key=readings.get)
    high = max(readings, key=readings.get)
    print(f"capacitance {readings[low]:.2f} fF at {grid[low]} V, {readings[high]:.2f} fF at {grid[high]} V")
    print(f"cap_change_ff = {readings[high] - readings[low]:.4g}")


if __name__ == "__main__":
    main()
