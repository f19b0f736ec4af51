import concurrent.futures
import os
import re
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ugf_run  # noqa: E402
from kit import prepare  # noqa: E402
from measure import opamp_model  # noqa: E402
from measure.data import MeasureError, read_wrdata  # noqa: E402
from measure.loop import f3db  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "igf_opamp.osdi")
EXTRACT = os.path.join(ROOT, "benches", "model_extract.sp")
NODESET = os.path.join(ROOT, "build", "model", "nodeset.inc")
FILTER = os.path.join(ROOT, "benches", "model_filter.sp")
LPF = os.path.join(ROOT, "cells", "igf_lpf.spice")
POINTS = 17
MARGIN = 0.2
EDGE = 5e6

# edges of the 1 V step up and down in vin's pwl of benches/model_extract.sp
STEP_UP = 150e-9
STEP_DOWN = 280e-9

MODEL_OPAMP = """.subckt igf_opamp_model vdd vss nbias pbias inp inn out
nopamp vdd vss nbias pbias inp inn out igf_opamp_va
.ends
"""


def deck(path, header, netlist):
    with open(path) as handle:
        lines = handle.read().replace("$ROOT", ROOT).splitlines()
    return "\n".join(lines[:1] + [f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def simulate(folder, environment, name, text):
    failed, log, output = ugf_run.run(folder, environment, name, text)
    if failed:
        sys.stderr.write(output[-3000:])
        sys.exit(f"error: {name} failed, see {log}")
    return output


def model_filter(path):
    """igf_lpf with each igf_opamp replaced by the model"""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt igf_lpf .*?^\.ends", text, re.S | re.M)
    if not match:
        sys.exit(f"error: {path} holds no igf_lpf")
    body = match.group(0).replace(".subckt igf_lpf ", ".subckt igf_lpf_model ")
    replaced, count = re.subn(r" igf_opamp$", " igf_opamp_model", body, flags=re.M)
    if count != 2:
        sys.exit(f"error: igf_lpf holds {count} opamps, two expected")
    return replaced + "\n"


def printed(output, name):
    match = re.search(rf"^{name} = (\S+)", output, re.M)
    if not match:
        raise MeasureError(f"the extraction printed no {name}")
    return float(match.group(1))


def parameters(folder, supply, output):
    values = {"iq": printed(output, "iq_ma") * 1e-3}

    for point in range(POINTS):
        table = read_wrdata(os.path.join(folder, f"open_loop_{point}.txt"))
        fit = opamp_model.open_loop(table.scale, table["gain"])
        values[f"ft{point}"] = fit["ft"]
        table = read_wrdata(os.path.join(folder, f"input_admittance_{point}.txt"))
        values[f"cin{point}"] = opamp_model.input_capacitance(table.scale, table["yin"], 1e6)
        if point == POINTS // 2:
            values["a0"] = fit["a0"]
            values["fp2"] = fit["fp2"]
            crossing = fit["crossing"]

    table = read_wrdata(os.path.join(folder, "output_impedance.txt"))
    values.update(opamp_model.output_impedance(table.scale, table["zout"], EDGE, crossing))
    values.update(opamp_model.headroom(printed(output, "out_low"), printed(output, "out_high"), supply))
    step = read_wrdata(os.path.join(folder, "step.txt"), min_rows=100)
    values["slew_rate"] = opamp_model.slew_rate(step.scale, step["out"], supply / 2 - 0.5, supply / 2 + 0.5, STEP_UP, STEP_DOWN)
    return values


def extract(folder, environment, header, netlist, supply):
    """the opamp's figures on transistors at each common-mode point, each from its own run"""
    with open(EXTRACT) as handle:
        circuit, control = ugf_run.split_deck(handle.read())
    prologue = [f".include {header}", f".include {netlist}"] + circuit

    # operating points by continuation along the common mode, as the nodesets of each run
    span = supply - 2 * MARGIN
    step = span / (8 * (POINTS - 1))
    grid = [MARGIN + span * point / (POINTS - 1) for point in range(POINTS)]
    # the sweep starts from a typical operating point, since Newton alone can settle at ss_3v0_m40c
    # on the state with every self-biased stage off
    sweep = "\n".join(["* common-mode sweep for nodesets, written by benches/model_run.py", f".include {NODESET}"]
                      + prologue) + "\n" \
        + ugf_run.SWEEP_CONTROL.format(middle=supply / 2, top=grid[-1], bottom=grid[0], step=f"{step:.6g}")
    simulate(folder, environment, "model_sweep", sweep)
    points = ugf_run.read_sweep(os.path.join(folder, "sweep_up.txt"))
    points.update(ugf_run.read_sweep(os.path.join(folder, "sweep_down.txt")))

    def point_deck(point):
        nearest = min(points, key=lambda value: abs(value - grid[point]))
        if abs(nearest - grid[point]) > step / 4:
            sys.exit(f"error: the sweep has no operating point at {grid[point]:.4f} V")
        nodesets = [f".nodeset v({node})={value:.6g}" for node, value in sorted(points[nearest].items())]
        settings = [f"set point = {point}", f"set mid = {POINTS // 2}",
                    f"let cmv = {grid[point]:.6g}"]
        return "\n".join([f"* model extraction point {point}, written by benches/model_run.py"]
                         + prologue + nodesets + control[:1] + settings + control[1:]) + "\n"

    workers = int(os.environ.get("IGF_JOBS", "0")) or max(1, min(4, (os.cpu_count() or 2) // 2))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(simulate, folder, environment, f"model_point_{point}", point_deck(point))
                for point in range(POINTS)]
        outputs = [job.result() for job in jobs]
    return outputs[POINTS // 2]


def main():
    folder = ugf_run.required("SIGNOFF_DIR")
    header = ugf_run.required("SIGNOFF_HEADER")
    netlist = ugf_run.required("SIGNOFF_NETLIST")
    supply = float(ugf_run.required("SIGNOFF_VDD"))
    for path in (OSDI, NODESET):
        if not os.path.isfile(path):
            sys.exit(f"error: {path} is missing; make build writes it")
    environment = dict(prepare(folder), ROOT=ROOT)
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"osdi {OSDI}\n")

    # transistors: the opamp's figures at this corner
    output = extract(folder, environment, header, netlist, supply)
    try:
        values = parameters(folder, supply, output)
    except MeasureError as error:
        sys.exit(f"error: {error}")
    values["margin"] = MARGIN
    card = " ".join(f"{name}={value:.6g}" for name, value in sorted(values.items()))
    with open(os.path.join(folder, "model_lpf.inc"), "w") as handle:
        handle.write(f".model igf_opamp_va igf_opamp {card}\n" + MODEL_OPAMP + model_filter(LPF)
                     + "\n".join(ugf_run.bw_nodesets("xm.")) + "\n")

    # the filter on transistors and on the model, side by side, in both settings
    simulate(folder, environment, "model_filter", deck(FILTER, header, netlist))
    edges = {}
    for setting in ("", "_10m"):
        try:
            response = read_wrdata(os.path.join(folder, f"response{setting}.txt"))
            edges[setting] = (f3db(response.scale, response["transistors"]), f3db(response.scale, response["model"]))
        except MeasureError as error:
            sys.exit(f"error: {error}")

    middle = POINTS // 2
    print(f"ft_mid_mhz = {values[f'ft{middle}'] / 1e6:.4g}")
    print(f"fp2_mhz = {values['fp2'] / 1e6:.4g}")
    print(f"rout_ohm = {values['rout']:.4g}")
    print(f"cin_mid_ff = {values[f'cin{middle}'] * 1e15:.4g}")
    for setting, (transistors, model) in edges.items():
        print(f"edge_transistors{setting}_mhz = {transistors / 1e6:.5g}")
        print(f"edge_model{setting}_mhz = {model / 1e6:.5g}")
        print(f"edge_err{setting}_pct = {(model / transistors - 1) * 100:.4g}")


if __name__ == "__main__":
    main()
