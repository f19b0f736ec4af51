#!/usr/bin/env python3
"""Supply rejection of one opamp as a follower in position b, at every locked corner,
with the compensation split between the folding nodes swept at constant total.

usage: python3 tools/psrr_opamp.py [OUTDIR]   (default build/psrr_opamp)
"""
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

from kit import CORNERS, corner_rules, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "study", "psrr_opamp.sp")
CELLS = ["igf_bias", "igf_opamp", "igf_input", "igf_summing", "igf_output", "igf_rc_b", "igf_bw"]


# share of the compensation returned to fn2
SPLITS = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]

# cmim at typical, fF per um2 and per um of edge
CMIM_AREA = 1.5
CMIM_EDGE = 0.04

CAP_LINE = re.compile(r"^(x\w+) out (fp2|fn2) cap_cmim w=([\d.]+)u l=([\d.]+)u.*$", re.M)
OUTPUT_HEADER = re.compile(r"^\.subckt igf_output .* fp2 out$", re.M)
OUTPUT_INSTANCE = re.compile(r"^xout .* fp2 out igf_output$", re.M)
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)
FIGURES = ["psrr_in_1mhz_db", "psrr_in_10mhz_db", "psrr_out_1mhz_db", "psrr_out_10mhz_db"]
NODES = ["gp_vdd", "gn_vss", "fn1_vss", "fn2_vss", "fp1_vss", "fp2_vss", "ta_vdd", "midp_vss", "midn_vss",
         "tb_vss", "pab_vdd", "nab_vss", "pbias_vdd", "nbias_vss", "csp_vss", "csn_vss"]


def cmim_ff(width, length):
    return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)


def cmim_side(capacitance):
    return (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)


def split_output(text, share):
    caps = {node: (name, float(w), float(l)) for name, node, w, l in CAP_LINE.findall(text)}
    if "fp2" not in caps:
        raise RuntimeError("igf_output: no compensation capacitor from out to fp2")
    total = sum(cmim_ff(w, l) for _, w, l in caps.values())
    lines = {"fp2": f"{caps['fp2'][0]} out fp2 cap_cmim w={{0:.2f}}u l={{0:.2f}}u"}
    lines["fn2"] = f"{caps.get('fn2', ('xccp',))[0]} out fn2 cap_cmim w={{0:.2f}}u l={{0:.2f}}u"
    new = {}
    for node, part in (("fp2", 1 - share), ("fn2", share)):
        new[node] = lines[node].format(cmim_side(part * total)) if part > 0 else ""

    def replace(match):
        return new.pop(match.group(2))

    text = CAP_LINE.sub(replace, text)
    for line in new.values():
        if line:
            text = text.replace("\n.ends", f"\n{line}\n.ends", 1)
    if share > 0:
        text = add_fn2_port(text, OUTPUT_HEADER, "igf_output")
    return text, total


def add_fn2_port(text, pattern, cell):
    # a cell without an fn2 port gets one, so that a split case can use it
    match = pattern.search(text)
    if not match:
        raise RuntimeError(f"{cell}: no line matching {pattern.pattern!r}")
    if " fn2 " in match.group(0):
        return text
    return text[:match.start()] + match.group(0).replace(" fp2 out", " fn2 fp2 out") + text[match.end():]


def corner_deck(text, corner, celldir):
    vdd = CORNERS[corner][3]
    rules = corner_rules(corner) + [
        (r"^\.param vdd=\S+", f".param vdd={vdd}"),
    ]
    for pattern, line in rules:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{DECK}: expected one line matching {pattern!r}")
    text, count = re.subn(r"^\.include cells/", f".include {celldir}/", text, flags=re.M)
    if count != 4:
        raise RuntimeError(f"{DECK}: expected four cell includes")
    return text


def simulate(corner, label, share, outdir):
    work = os.path.join(outdir, corner, label)
    celldir = os.path.join(work, "cells")
    os.makedirs(celldir, exist_ok=True)
    for cell in CELLS:
        shutil.copy(os.path.join(ROOT, "cells", f"{cell}.spice"), celldir)
    total = None
    if share is not None:
        path = os.path.join(celldir, "igf_output.spice")
        with open(path) as handle:
            text, total = split_output(handle.read(), share)
        with open(path, "w") as handle:
            handle.write(text)
        if share > 0:
            path = os.path.join(celldir, "igf_opamp.spice")
            with open(path) as handle:
                text = add_fn2_port(handle.read(), OUTPUT_INSTANCE, "igf_opamp")
            with open(path, "w") as handle:
                handle.write(text)
    with open(DECK) as handle:
        text = corner_deck(handle.read(), corner, celldir)
    result = run_deck(work, "psrr_opamp.sp", text, timeout=900)
    log = result.stdout + result.stderr
    with open(os.path.join(work, "ngspice.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^error:", log, re.M):
        raise RuntimeError(f"{corner} {label}: run failed, see {work}/ngspice.log")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    wanted = FIGURES + [f"{node}_{f}mhz_db" for node in NODES for f in (1, 10)]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise RuntimeError(f"{corner} {label}: no {', '.join(missing)} in {work}/ngspice.log")
    bias = re.search(r"^bias check: .*$", log, re.M)
    return figures, bias.group(0) if bias else "", total


def main():
    outdir = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "psrr_opamp"))
    cases = [("cells", None)] + [(f"split_{share:.1f}", share) for share in SPLITS]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for corner in CORNERS:
            for label, share in cases:
                jobs[(corner, label)] = pool.submit(simulate, corner, label, share, outdir)
        try:
            results = {key: job.result() for key, job in jobs.items()}
        except (RuntimeError, subprocess.TimeoutExpired, ValueError) as error:
            sys.exit(f"psrr_opamp: {error}")

    with open(os.path.join(outdir, "summary.csv"), "w") as handle:
        handle.write("corner,case," + ",".join(FIGURES) + "\n")
        for (corner, label), (figures, _, _) in results.items():
            handle.write(f"{corner},{label}," + ",".join(f"{figures[k]:.4g}" for k in FIGURES) + "\n")

    for corner in CORNERS:
        figures, bias, _ = results[(corner, "cells")]
        total = results[(corner, "split_0.0")][2]
        print(f"{corner}: {bias}")
        print(f"  {'case':<10} {'in 1 MHz':>9} {'in 10 MHz':>10} {'out 1 MHz':>10} {'out 10 MHz':>11}")
        for label, _ in cases:
            row = results[(corner, label)][0]
            print(f"  {label:<10}" + "".join(f" {row[k]:>{w}.1f}" for k, w in zip(FIGURES, (9, 10, 10, 11))))
        print(f"  node ripple, db of the supply ripple (cells as drawn, total cc {total:.0f} fF):")
        for node in NODES:
            print(f"    {node:<10} {figures[f'{node}_1mhz_db']:7.1f} at 1 MHz {figures[f'{node}_10mhz_db']:7.1f} at 10 MHz")
    print("psrr in db: 'in' is input-referred (out/follow - inp), 'out' is supply to out of this stage")


if __name__ == "__main__":
    main()
