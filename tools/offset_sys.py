#!/usr/bin/env python3
"""Systematic offset of one opamp as a follower in position b, at every locked corner,
from the nominal models (no mismatch), at an operating point found by Newton.

usage: python3 tools/offset_sys.py [OUTDIR]   (default build/offset_sys)
"""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

from kit import CORNERS, corner_rules, prepare

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "study", "offset_sys.sp")
NODESETS = os.path.join(ROOT, "benches", "nodesets.inc")
CELLS = ["igf_bias", "igf_opamp", "igf_input", "igf_summing", "igf_output", "igf_lpf"]
AIM_MV = 1.5

FIGURE = re.compile(r"^vos_sys_mv = (\S+)$", re.M)
BIAS = re.compile(r"^bias check: .*$", re.M)
NEWTON = re.compile(r"^operating point by Newton$", re.M)

# the filter's names for this deck's opamp, its network and the bias
RENAMES = [("xf.xopb.", "xop."), ("xf.xrcb.", "xrc."), ("xf.xbias.", "xbias."), ("xf.inpb", "inp"),
           ("xf.nbias", "nbias"), ("xf.pbias", "pbias"), ("out", "out")]
NODESET = re.compile(r"^\.nodeset v\(([^)]+)\)=(.+)$")

# an operating point that fell back to a transient can be a dead or metastable state
FALLBACK = re.compile(r"transient op", re.I)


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


def corner_deck(text, corner):
    rules = corner_rules(corner) + [(r"^\.param vdd=\S+", f".param vdd={CORNERS[corner][3]}")]
    for pattern, line in rules:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{DECK}: expected one line matching {pattern!r}")
    return text


def simulate(corner, outdir):
    work = os.path.join(outdir, corner)
    celldir = os.path.join(work, "cells")
    os.makedirs(celldir, exist_ok=True)
    for cell in CELLS:
        shutil.copy(os.path.join(ROOT, "cells", f"{cell}.spice"), celldir)
    with open(DECK) as handle:
        text = corner_deck(handle.read(), corner)
    with open(os.path.join(work, "offset_sys.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(work, "nodesets.inc"), "w") as handle:
        handle.write(follower_nodesets())
    environment = prepare(work)
    result = subprocess.run(["ngspice", "-b", "offset_sys.sp"], cwd=work, env=environment, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    with open(os.path.join(work, "ngspice.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^error", log, re.M | re.I):
        raise RuntimeError(f"{corner}: run failed, see {work}/ngspice.log")
    if FALLBACK.search(log) or not NEWTON.search(log):
        raise RuntimeError(f"{corner}: no operating point by Newton, see {work}/ngspice.log")
    figures = FIGURE.findall(log)
    if len(figures) != 1:
        raise RuntimeError(f"{corner}: expected one vos_sys_mv line in {work}/ngspice.log, found {len(figures)}")
    bias = BIAS.search(log)
    if not bias:
        raise RuntimeError(f"{corner}: no bias check line in {work}/ngspice.log")
    return float(figures[0]), bias.group(0)


def main():
    outdir = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "offset_sys"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {corner: pool.submit(simulate, corner, outdir) for corner in CORNERS}
        try:
            results = {corner: job.result() for corner, job in jobs.items()}
        except (RuntimeError, subprocess.TimeoutExpired, ValueError) as error:
            sys.exit(f"offset_sys: {error}")

    if any(value != value for value, _ in results.values()):
        sys.exit("offset_sys: a figure is not a number")

    with open(os.path.join(outdir, "summary.csv"), "w") as handle:
        handle.write("corner,vos_sys_mv\n")
        for corner, (value, _) in results.items():
            handle.write(f"{corner},{value:.4g}\n")

    worst = max(abs(value) for value, _ in results.values())
    for corner, (value, bias) in results.items():
        print(f"{corner:<13} vos_sys_mv = {value:+.3f}   ({bias})")
    print(f"systematic offset, out - inp of one follower in position b, aim {AIM_MV:g} mV or less:"
          f" worst {worst:.3f} mV, {'met' if worst <= AIM_MV else 'not met'}")


if __name__ == "__main__":
    main()
