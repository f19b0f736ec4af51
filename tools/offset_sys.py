#!/usr/bin/env python3
"""Offset of one opamp as a follower in position b, at every locked corner, from operating
points found by Newton: systematic from the nominal models, or with --shares the one-sigma
shares of each block under mismatch with fixed seeds.

usage: python3 tools/offset_sys.py [--shares] [--seeds N] [OUTDIR]   (default build/offset_sys)
"""
import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys

from kit import CORNERS, corner_rules, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "study", "offset_sys.sp")
NODESETS = os.path.join(ROOT, "benches", "nodesets.inc")
CELLS = ["igf_bias", "igf_input", "igf_summing", "igf_output", "igf_opamp", "igf_rc_b", "igf_bw"]
AIM_MV = 1.5
WORKERS = 3

FIGURES = ("vos_sys_mv", "vos_top_mv", "vos_bottom_mv")
FIGURE = re.compile(r"^(vos_\w+_mv) = (\S+)$", re.M)
BIAS = re.compile(r"^bias check: .*$", re.M)
NEWTON = re.compile(r"^operating point by Newton$", re.M)

# the filter's names for this deck's opamp, its network and the bias
RENAMES = [("xf.xopb.", "xop."), ("xf.xrcb.", "xrc."), ("xf.xbias.", "xbias."), ("xf.inpb", "inp"),
           ("xf.nbias", "nbias"), ("xf.pbias", "pbias"), ("out", "out")]
NODESET = re.compile(r"^\.nodeset v\(([^)]+)\)=(.+)$")

# an operating point that fell back to a transient can be a dead or metastable state
FALLBACK = re.compile(r"transient op", re.I)

# mismatch groups of the shares, with the one-sigma budget of each at mid common mode
GROUPS = {
    "all": (3.0, lambda cell, device: True),
    "nmos_pair": (1.5, lambda cell, device: cell == "igf_input" and device.rstrip("abcd") in {"xmn1", "xmn2"}),
    "pmos_pair": (1.5, lambda cell, device: cell == "igf_input" and device.rstrip("abcd") in {"xmp1", "xmp2"}),
    "summing": (1.5, lambda cell, device: cell == "igf_summing"),
    "return": (1.0, lambda cell, device: cell == "igf_replica" or (cell == "igf_opamp" and device.startswith("xr"))),
}
GROUPS["rest"] = (None, lambda cell, device: not any(keep(cell, device) for name, (_, keep) in GROUPS.items()
                                                     if name not in {"all", "rest"}))
DEVICE = re.compile(r"\b(sg13_hv_nmos|sg13_hv_pmos|rppd)\b")


def follower_nodesets():
    lines = []
    with open(NODESETS) as handle:
        for line in handle:
            match = NODESET.match(line.strip())
            if not match:
                continue
            for old, new in RENAMES:
                if match.group(1) == old or (old.endswith(".") and match.group(1).startswith(old)):
                    lines.append(f".nodeset v({new}{match.group(1)[len(old):]})={match.group(2)}")
    if len(lines) < 20:
        raise RuntimeError(f"only {len(lines)} nodesets of the follower found in {NODESETS}")
    return "\n".join(lines) + "\n"


def masked_cells(group):
    # The replica stage gets its own copy of the input cell so that its devices can be told
    # apart from the main pairs. Devices outside the group draw no mismatch (mm_ok=0).
    keep = GROUPS[group][1] if group else None
    texts = {}
    for cell in CELLS:
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            texts[cell] = handle.read()
    texts["igf_input"] += "\n" + texts["igf_input"].replace(".subckt igf_input ", ".subckt igf_replica ")
    texts["igf_opamp"], count = re.subn(r"^(xrep .*) igf_input\s*$", r"\1 igf_replica", texts["igf_opamp"],
                                        flags=re.M)
    if count != 1:
        raise RuntimeError("igf_opamp: expected one replica stage xrep on igf_input")
    if keep is None:
        return texts
    for cell, text in texts.items():
        lines = []
        subckt = None
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                subckt = words[1]
            elif words and DEVICE.search(line.split(";")[0]) and not keep(subckt, words[0]):
                line = line.split(";")[0].rstrip() + " mm_ok=0"
            lines.append(line)
        texts[cell] = "\n".join(lines) + "\n"
    return texts


def corner_deck(text, corner, seed=None):
    rules = corner_rules(corner) + [(r"^\.param vdd=\S+", f".param vdd={CORNERS[corner][3]}")]
    for pattern, line in rules:
        if seed is not None and line.startswith(".lib"):
            line += "_mismatch"
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{DECK}: expected one line matching {pattern!r}")
    if seed is not None:
        text = text.replace("\n.temp ", f"\n.option seed={seed}\n.temp ", 1)
    return text


def simulate(corner, work, group=None, seed=None):
    celldir = os.path.join(work, "cells")
    os.makedirs(celldir, exist_ok=True)
    for cell, text in masked_cells(group).items():
        with open(os.path.join(celldir, f"{cell}.spice"), "w") as handle:
            handle.write(text)
    with open(DECK) as handle:
        text = corner_deck(handle.read(), corner, seed)
    with open(os.path.join(work, "nodesets.inc"), "w") as handle:
        handle.write(follower_nodesets())
    result = run_deck(work, "offset_sys.sp", text, timeout=900)
    log = result.stdout + result.stderr
    with open(os.path.join(work, "ngspice.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^error", log, re.M | re.I):
        raise RuntimeError(f"{work}: run failed, see ngspice.log")
    if FALLBACK.search(log) or not NEWTON.search(log):
        raise RuntimeError(f"{work}: no operating point by Newton, see ngspice.log")
    figures = {}
    for name, value in FIGURE.findall(log):
        if name in figures:
            raise RuntimeError(f"{work}: {name} printed twice in ngspice.log")
        figures[name] = float(value)
    if set(figures) != set(FIGURES) or any(value != value for value in figures.values()):
        raise RuntimeError(f"{work}: expected one number for each of {', '.join(FIGURES)} in ngspice.log")
    bias = BIAS.search(log)
    if not bias:
        raise RuntimeError(f"{work}: no bias check line in ngspice.log")
    return figures, bias.group(0)


def gather(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(simulate, *arguments) for key, arguments in jobs.items()}
        try:
            return {key: future.result() for key, future in futures.items()}
        except (RuntimeError, subprocess.TimeoutExpired, ValueError) as error:
            for future in futures.values():
                future.cancel()
            sys.exit(f"offset_sys: {error}")


def systematic(outdir):
    results = gather({corner: (corner, os.path.join(outdir, corner)) for corner in CORNERS})

    with open(os.path.join(outdir, "summary.csv"), "w") as handle:
        handle.write("corner," + ",".join(FIGURES) + "\n")
        for corner, (figures, _) in results.items():
            handle.write(corner + "," + ",".join(f"{figures[name]:.4g}" for name in FIGURES) + "\n")

    worst = max(abs(figures["vos_sys_mv"]) for figures, _ in results.values())
    for corner, (figures, bias) in results.items():
        print(f"{corner:<13} vos_sys_mv = {figures['vos_sys_mv']:+.3f}   at vdd-0.3 V {figures['vos_top_mv']:+.3f},"
              f" at 0.3 V {figures['vos_bottom_mv']:+.3f}   ({bias})")
    print(f"systematic offset, out - inp of one follower in position b, aim {AIM_MV:g} mV or less:"
          f" worst {worst:.3f} mV, {'met' if worst <= AIM_MV else 'not met'}")


def shares(outdir, seeds):
    jobs = {(corner, group, seed): (corner, os.path.join(outdir, corner, f"{group}_{seed}"), group, seed)
            for corner in CORNERS for group in GROUPS for seed in range(1, seeds + 1)}
    results = gather(jobs)

    # the step is the offset at vdd-0.3 V (nmos pair alone) less that at 0.3 V (pmos pair alone)
    rows = []
    for corner in CORNERS:
        for group, (budget, _) in GROUPS.items():
            runs = [results[(corner, group, seed)][0] for seed in range(1, seeds + 1)]
            middle = [figures["vos_sys_mv"] for figures in runs]
            top = [figures["vos_top_mv"] for figures in runs]
            bottom = [figures["vos_bottom_mv"] for figures in runs]
            step = [high - low for high, low in zip(top, bottom)]
            rows.append((corner, group, budget, statistics.stdev(middle), statistics.stdev(top),
                         statistics.stdev(bottom), statistics.stdev(step)))

    with open(os.path.join(outdir, "shares.csv"), "w") as handle:
        handle.write("corner,group,budget_mv,sigma_mid_mv,sigma_top_mv,sigma_bottom_mv,sigma_step_mv\n")
        for corner, group, budget, *sigmas in rows:
            handle.write(f"{corner},{group},{'' if budget is None else budget},"
                         + ",".join(f"{sigma:.4g}" for sigma in sigmas) + "\n")

    print(f"one-sigma input offset of one follower in position b, {seeds} seeds, mismatch of one group at a time")
    print(f"{'corner':<13} {'group':<10} {'budget':>6} {'mid':>6} {'top':>6} {'bottom':>6} {'step':>6}  (mV)")
    for corner, group, budget, *sigmas in rows:
        print(f"{corner:<13} {group:<10} {'-' if budget is None else f'{budget:g}':>6} "
              + " ".join(f"{sigma:6.2f}" for sigma in sigmas))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir", nargs="?", default=os.path.join(ROOT, "build", "offset_sys"))
    parser.add_argument("--shares", action="store_true")
    parser.add_argument("--seeds", type=int, default=30)
    arguments = parser.parse_args()
    outdir = os.path.abspath(arguments.outdir)
    os.makedirs(outdir, exist_ok=True)
    if arguments.shares:
        if arguments.seeds < 2:
            sys.exit("offset_sys: the shares need at least two seeds")
        shares(outdir, arguments.seeds)
    else:
        systematic(outdir)


if __name__ == "__main__":
    main()
