import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from kit import CORNERS, corner_rules, prepare  # noqa: E402
from measure.data import MeasureError, read_wrdata  # noqa: E402
from measure.spectrum import bin_amplitudes, resample_tail, thd_dbc, tone_amplitudes  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "records")
OSDI = os.path.join(ROOT, "build", "model", "igf_opamp.osdi")
CARD = "model_lpf.inc"
WORKERS = 2

# distortion sweeps
THD_PERIODS = 4
THD_VPP = 2.0
THD_FREQUENCY = 1e6
AMPLITUDE_STEP = 0.25
FREQUENCIES = [100e3, 150e3, 200e3, 300e3, 500e3, 700e3, 1e6, 1.5e6, 2e6]
LIMIT_DBC = -40.0

# two tones as the job bench feeds them, 1000 periods of their common 1 MHz
TONES = (1e6, 20e6)
COMMON = 1e6
RECORD_PERIODS = 1000
POINTS_PER_PERIOD = 1024
SPECTRUM_TOP = 100e6
SPECTRUM_BAND = 100e3

STEP_SAMPLE = 10e-9
SETTLE_BAND = 0.01


def revision():
    result = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        return "unknown"
    changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--", "benches", "cells", "model",
                              "measure", "tools", "signoff", "Makefile"], capture_output=True, text=True)
    return result.stdout.strip() + ("+changes" if changed.stdout.strip() else "")


# decks

def corner_deck(text, corner, values=None):
    rules = corner_rules(corner) + [(r"^\.param vdd=\S+$", f".param vdd={CORNERS[corner][3]}")]
    if values:
        assignments = " ".join(f"{name}={value:.9g}" for name, value in values.items())
        rules.append((r"^\.param " + re.escape(next(iter(values))) + r"=.*$", f".param {assignments}"))
    for pattern, line in rules:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise MeasureError(f"expected one deck line matching {pattern!r}, found {count}")
    return text.replace("$ROOT", ROOT)


def simulate(folder, deck, text, data, card):
    environment = prepare(folder)
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"osdi {OSDI}\n")
    shutil.copy(card, os.path.join(folder, CARD))
    target = os.path.join(folder, data)
    if os.path.exists(target):
        os.remove(target)
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    failure = re.search(r"^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$", output, re.M | re.I)
    if result.returncode != 0 or failure:
        reason = failure.group(1).strip() if failure else f"exit status {result.returncode}"
        raise MeasureError(f"{log}: {reason}")
    return read_wrdata(target, min_rows=100)


# measurements

def crossing(time, values, level, rising, after=None):
    """first interpolated time at which values pass level in the given direction"""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = values[start:] >= level if rising else values[start:] <= level
    hits = np.flatnonzero(~above[:-1] & above[1:])
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    index = start + hits[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def step_figures(time, out, edge, end, band=SETTLE_BAND):
    """rise time (10 to 90%), overshoot and settling into band of the step, from edge to end"""
    time = np.asarray(time, float)
    out = np.asarray(out, float)
    inside = (time >= edge) & (time <= end)
    if np.count_nonzero(inside) < 20 or np.count_nonzero(time < edge) < 2:
        raise MeasureError("the record holds too little before or after the edge")
    before = out[time < edge]
    initial = before[-1]
    span = time[inside]
    tail = span >= end - 0.1 * (end - edge)
    final = np.mean(out[inside][tail])
    height = final - initial
    if abs(height) < 1e-6:
        raise MeasureError("the output does not step")
    normal = (out[inside] - initial) / height

    low = crossing(span, normal, 0.1, True)
    high = crossing(span, normal, 0.9, True)
    overshoot = max(0.0, np.max(normal) - 1) * 100
    outside = np.flatnonzero(np.abs(normal - 1) > band)
    if outside.size == 0:
        raise MeasureError("the output never leaves the settling band")
    last = outside[-1]
    if last >= len(span) - 1 or np.any(tail[:last + 1] & (np.abs(normal[:last + 1] - 1) > band)):
        raise MeasureError("the output has not settled by the end of the record")
    level = 1 + band if normal[last] > 1 else 1 - band
    fraction = (level - normal[last]) / (normal[last + 1] - normal[last])
    settled = span[last] + fraction * (span[last + 1] - span[last])
    return {"rise_ns": (high - low) * 1e9, "overshoot_pct": overshoot, "settling_ns": (settled - edge) * 1e9,
            "step_v": height}


def spectrum_dbc(time, values, common, periods, reference, points_per_period=POINTS_PER_PERIOD):
    """every DFT bin of the last periods of the record, in dB relative to the reference tone"""
    samples = resample_tail(time, values, 1 / common, periods, points_per_period)
    bins = np.arange(len(samples) // 2 + 1)
    amplitudes = bin_amplitudes(samples, bins)
    resolution = common / periods
    base = amplitudes[int(round(reference / resolution))]
    if base <= 0:
        raise MeasureError(f"no tone at {reference:g} Hz")
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitudes / base)
    return bins * resolution, levels


def peak_hold(frequencies, levels, band, top):
    """the largest bin of each band up to top, with its own frequency; DC is left out"""
    keep = (frequencies > 0) & (frequencies <= top)
    frequencies = frequencies[keep]
    levels = levels[keep]
    groups = np.floor((frequencies - frequencies[0]) / band).astype(int)
    rows = []
    for group in np.unique(groups):
        members = np.flatnonzero(groups == group)
        best = members[np.argmax(levels[members])]
        rows.append((frequencies[best], levels[best]))
    return np.array(rows)


def largest_spur(frequencies, levels, tones, top):
    """the largest bin below top other than DC and the tones"""
    resolution = frequencies[1] - frequencies[0]
    candidate = (frequencies > 0) & (frequencies <= top)
    for tone in tones:
        candidate &= np.abs(frequencies - tone) > resolution / 2
    if not np.any(candidate):
        raise MeasureError("no bin to search for a spur")
    index = np.flatnonzero(candidate)[np.argmax(levels[candidate])]
    return frequencies[index], levels[index]


def limit_amplitude(amplitudes, thd, level=LIMIT_DBC):
    """the amplitude at which THD first rises through level, or None within the sweep"""
    amplitudes = np.asarray(amplitudes, float)
    thd = np.asarray(thd, float)
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes must rise")
    if thd[0] >= level:
        raise MeasureError(f"THD is above {level} dBc at the smallest amplitude")
    over = np.flatnonzero(thd >= level)
    if over.size == 0:
        return None
    index = over[0]
    fraction = (level - thd[index - 1]) / (thd[index] - thd[index - 1])
    return amplitudes[index - 1] + fraction * (amplitudes[index] - amplitudes[index - 1])


def frequency_grid(edge):
    top = edge / 2
    return [f for f in FREQUENCIES if f < 0.95 * top] + [top]


def card_parameters(path):
    """the model card's parameters by name"""
    with open(path) as handle:
        match = re.search(r"^\.model igf_opamp_va igf_opamp (.*)$", handle.read(), re.M)
    if not match:
        raise MeasureError(f"{path}: no model card for igf_opamp_va")
    values = {}
    for word in match.group(1).split():
        name, equals, value = word.partition("=")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable parameter {word!r}") from None
        if not equals:
            raise MeasureError(f"{path}: unreadable parameter {word!r}")
    return values


def model_edge(run):
    path = os.path.join(run, "command.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing; run the model bench first")
    with open(path) as handle:
        match = re.search(r"^edge_model_mhz = (\S+)$", handle.read(), re.M)
    if not match:
        raise MeasureError(f"{path}: the model bench printed no edge_model_mhz")
    return float(match.group(1)) * 1e6


# figure

def plot(outdir, png, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    found = False
    for corner in CORNERS:
        folder = os.path.join(os.path.dirname(os.path.abspath(outdir)), corner)
        amplitude = os.path.join(folder, "thd_amplitude.csv")
        frequency = os.path.join(folder, "thd_frequency.csv")
        if not (os.path.isfile(amplitude) and os.path.isfile(frequency)):
            continue
        with open(os.path.join(folder, "figures.txt")) as handle:
            made = re.search(r"^revision = (\S+)$", handle.read(), re.M)
        label = f"{corner} ({made.group(1) if made else 'revision unknown'})"
        rows = np.loadtxt(amplitude, delimiter=",", skiprows=1, ndmin=2)
        left.plot(rows[:, 0], rows[:, 1], marker="o", markersize=3, label=label)
        rows = np.loadtxt(frequency, delimiter=",", skiprows=1, ndmin=2)
        right.semilogx(rows[:, 0], rows[:, 1], marker="o", markersize=3, label=label)
        found = True
    if not found:
        raise MeasureError("no THD records to plot")
    left.set_xlabel("amplitude (Vpp)")
    left.set_ylabel("THD, harmonics 2 to 5 (dBc)")
    left.set_title("1 MHz", fontsize=9)
    right.set_xlabel("frequency (Hz)")
    right.set_title(f"{THD_VPP:g} Vpp", fontsize=9)
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"filter on the opamp's behavioural model (igf_lpf_model), generated by {command}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/model_records.py")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("run", help="the model bench's run folder at this corner")
    parser.add_argument("outdir")
    parser.add_argument("--png")
    args = parser.parse_args()
    vdd = CORNERS[args.corner][3]
    outdir = os.path.abspath(args.outdir)
    card = os.path.join(os.path.abspath(args.run), CARD)
    command = "make records"
    made = revision()

    try:
        if not os.path.isfile(OSDI):
            raise MeasureError(f"{OSDI}: missing; make build compiles the model")
        if not os.path.isfile(card):
            raise MeasureError(f"{card}: missing; run the model bench first")
        edge = model_edge(args.run)
        parameters = card_parameters(card)
        for name in ("head_high", "head_low"):
            if name not in parameters:
                raise MeasureError(f"{card}: no {name}")
        os.makedirs(outdir, exist_ok=True)
        shutil.copy(card, os.path.join(outdir, CARD))
        decks = {}
        for name in ("thd", "step", "twotone"):
            with open(os.path.join(DECKS, f"{name}.sp")) as handle:
                decks[name] = handle.read()

        # one folder per run
        amplitudes = [round(AMPLITUDE_STEP * index, 4) for index in range(1, int(vdd / AMPLITUDE_STEP + 1e-6) + 1)]
        frequencies = frequency_grid(edge)
        points = {(vpp, THD_FREQUENCY) for vpp in amplitudes} | {(THD_VPP, f) for f in frequencies}
        runs = {"twotone": ("twotone.sp", corner_deck(decks["twotone"], args.corner), "twotone.txt"),
                "step": ("step.sp", corner_deck(decks["step"], args.corner), "step.txt")}
        for vpp, frequency in sorted(points):
            values = {"vpp": vpp, "frequency": frequency, "periods": THD_PERIODS}
            runs[("thd", vpp, frequency)] = ("thd.sp", corner_deck(decks["thd"], args.corner, values), "thd.txt")
    except MeasureError as error:
        sys.exit(f"error: {error}")

    def folder(key):
        if isinstance(key, str):
            return os.path.join(outdir, "runs", key)
        return os.path.join(outdir, "runs", f"thd_{key[1]:.9g}vpp_{key[2]:.9g}hz")

    # the two-tone record is the longest run, so it starts first
    tables = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(simulate, folder(key), *runs[key], card): key for key in runs}
        try:
            for job in concurrent.futures.as_completed(jobs):
                tables[jobs[job]] = job.result()
        except (MeasureError, OSError) as error:
            for pending in jobs:
                pending.cancel()
            sys.exit(f"error: {error}")

    figures = {"revision": made, "corner": args.corner, "vdd_v": vdd, "edge_model_mhz": edge / 1e6,
               "output_range_vpp": vdd - parameters["head_high"] - parameters["head_low"]}
    try:
        def thd(vpp, frequency):
            table = tables[("thd", vpp, frequency)]
            return thd_dbc(table.scale, table["v(out)"], frequency, THD_PERIODS)[0]

        # distortion
        sweep = [thd(vpp, THD_FREQUENCY) for vpp in amplitudes]
        np.savetxt(os.path.join(outdir, "thd_amplitude.csv"), np.column_stack([amplitudes, sweep]),
                   delimiter=",", fmt=["%.4g", "%.5g"], header="amplitude_vpp,thd_db", comments="")
        limit = limit_amplitude(amplitudes, sweep)
        figures["thd_2vpp_1mhz_db"] = thd(THD_VPP, THD_FREQUENCY)
        figures["thd_max_vpp_db"] = sweep[-1]
        figures["max_vpp"] = amplitudes[-1]
        figures["limit_vpp"] = limit if limit is not None else f"above {amplitudes[-1]:g}"
        sweep = [thd(THD_VPP, f) for f in frequencies]
        np.savetxt(os.path.join(outdir, "thd_frequency.csv"), np.column_stack([frequencies, sweep]),
                   delimiter=",", fmt=["%.6g", "%.5g"], header="frequency_hz,thd_db", comments="")
        figures["thd_worst_frequency_db"] = max(sweep)
        figures["thd_worst_frequency_hz"] = frequencies[int(np.argmax(sweep))]

        # step up at the first edge of the source, down at the second
        table = tables["step"]
        time = table.scale
        source = np.real(table["v(src)"])
        out = np.real(table["v(out)"])
        middle = (source.min() + source.max()) / 2
        up = crossing(time, source, middle, True)
        down = crossing(time, source, middle, False, after=up)
        for name, edge_time, end in (("up", up, down), ("down", down, time[-1])):
            result = step_figures(time, out, edge_time, end)
            figures[f"step_{name}_rise_ns"] = result["rise_ns"]
            figures[f"step_{name}_overshoot_pct"] = result["overshoot_pct"]
            figures[f"step_{name}_settling_ns"] = result["settling_ns"]
        grid = np.arange(0, time[-1] + STEP_SAMPLE / 2, STEP_SAMPLE)
        np.savetxt(os.path.join(outdir, "step.csv"),
                   np.column_stack([grid, np.interp(grid, time, np.real(table["v(in)"])), np.interp(grid, time, out)]),
                   delimiter=",", fmt=["%.4g", "%.6g", "%.6g"], header="time_s,in_v,out_v", comments="")

        # two tones
        table = tables["twotone"]
        out = np.real(table["v(out)"])
        source = tone_amplitudes(table.scale, np.real(table["v(in)"]), TONES, RECORD_PERIODS)
        tones = tone_amplitudes(table.scale, out, TONES, RECORD_PERIODS)
        frequencies, levels = spectrum_dbc(table.scale, out, COMMON, RECORD_PERIODS, TONES[0])
        np.savetxt(os.path.join(outdir, "twotone.csv"), peak_hold(frequencies, levels, SPECTRUM_BAND, SPECTRUM_TOP),
                   delimiter=",", fmt=["%.7g", "%.2f"], header="frequency_hz,level_dbc", comments="")
        spur, spur_level = largest_spur(frequencies, levels, TONES, SPECTRUM_TOP)
        figures["gain_1mhz_db"] = 20 * np.log10(tones[0] / source[0])
        figures["reject_20mhz_db"] = -20 * np.log10(tones[1] / source[1])
        figures["tone_20mhz_dbc"] = 20 * np.log10(tones[1] / tones[0])
        figures["spur_dbc"] = spur_level
        figures["spur_mhz"] = spur / 1e6
    except MeasureError as error:
        sys.exit(f"error: {error}")

    lines = [f"command = {command} CORNER={args.corner}"]
    for name, value in figures.items():
        lines.append(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    with open(os.path.join(outdir, "figures.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))

    if args.png:
        try:
            plot(outdir, args.png, f"tools/model_records.py ({command})")
        except (MeasureError, ImportError) as error:
            sys.exit(f"error: no figure: {error}")
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
