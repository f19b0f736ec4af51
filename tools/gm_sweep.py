#!/usr/bin/env python3
"""Sweep the input stage's gm over common mode at every locked corner.

usage: python3 tools/gm_sweep.py [OUTDIR] [--ugf FOLDER]   (default build/gm)

With --ugf, the per-point files of a ugf bench run (FOLDER/CORNER/ugf_a_N.txt) are
read too, and each opamp's ft is split into the same regions as the gm.
"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

from kit import CORNERS, corner_rules, prepare

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.data import MeasureError  # noqa: E402
from measure.ugf import measure_point  # noqa: E402

DECK = os.path.join(ROOT, "benches", "study", "gm.sp")
CELL = os.path.join(ROOT, "cells", "igf_input.spice")
BIAS = os.path.join(ROOT, "cells", "igf_bias.spice")
STEP = 0.01


# aims for (max-min)/min in percent
AIM_WIDE = 10.0
AIM_THD = 8.0
# aims for the causes of the ft variation, in % of the middle
AIM_PLATEAUS = 3.0
AIM_BUMP = 4.0
AIM_DROOP = 5.0


def corner_deck(text, corner):
    vdd = CORNERS[corner][3]
    rules = corner_rules(corner) + [
        (r"^\.param vsup=\S+", f".param vsup={vdd}"),
        (r"^dc vcm 0 \S+ \S+", f"dc vcm 0 {vdd} {STEP}"),
        (r"^\.include \S*igf_input\.spice", f".include {CELL}"),
        (r"^\.include \S*igf_bias\.spice", f".include {BIAS}"),
    ]
    for pattern, line in rules:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{DECK}: expected one line matching {pattern!r}")
    return text


def simulate(corner, outdir):
    work = os.path.join(outdir, corner)
    os.makedirs(work, exist_ok=True)
    with open(DECK) as handle:
        text = corner_deck(handle.read(), corner)
    with open(os.path.join(work, "gm.sp"), "w") as handle:
        handle.write(text)
    environment = prepare(work)
    data_path = os.path.join(work, "gm.dat")
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(os.path.join(work, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, timeout=900)
    if result.returncode != 0 or not os.path.exists(data_path):
        raise RuntimeError(f"{corner}: ngspice failed, see {work}/ngspice.log")
    data = np.loadtxt(data_path, skiprows=1)
    vdd = CORNERS[corner][3]
    points = int(round(vdd / STEP)) + 1
    if data.ndim != 2 or data.shape != (points, 6) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{corner}: expected {points} rows of 6 columns in {data_path}")
    return data


def spread(vcm, gm, low, high):
    window = (vcm >= low - 1e-9) & (vcm <= high + 1e-9)
    values = gm[window]
    return values.max(), values.min(), 100.0 * (values.max() - values.min()) / values.min()


def regions(vcm, ntail, ptail, vdd):
    # a pair counts as off below 1% of its middle tail, and both as on within 3% of it
    inside = (vcm >= 0.2 - 1e-9) & (vcm <= vdd - 0.2 + 1e-9)
    centre = int(np.argmin(np.abs(vcm - vdd / 2)))
    nmid, pmid = ntail[centre], ptail[centre]
    if nmid <= 0 or pmid <= 0:
        raise RuntimeError("a tail carries no current at vdd/2, stage not biased")
    plone = inside & (ntail < 0.01 * nmid)
    nlone = inside & (ptail < 0.01 * pmid)
    both = inside & (np.abs(ntail / nmid - 1) < 0.03) & (np.abs(ptail / pmid - 1) < 0.03)
    if not plone.any() or not nlone.any() or not both.any():
        raise RuntimeError("no lone-pair plateau or no middle inside 0.2 V to vdd-0.2 V")
    first, last = np.flatnonzero(both)[[0, -1]]
    low = inside & (vcm > vcm[plone].max()) & (vcm < vcm[first])
    high = inside & (vcm > vcm[last]) & (vcm < vcm[nlone].min())
    return plone, nlone, both, low, high


def summarise(corner, data, outdir):
    vdd = CORNERS[corner][3]
    vcm, gm = data[:, 0], data[:, 1]
    currents = data[:, 2:] * 1e6
    table = np.column_stack([vcm, gm * 1e3, currents[:, 0] + currents[:, 1],
                             currents[:, 2] + currents[:, 3], currents])
    np.savetxt(os.path.join(outdir, f"{corner}.csv"), table, delimiter=",", fmt="%.6g",
               comments="", header="vcm,gm_ms,ntail_ua,ptail_ua,ifn1_ua,ifn2_ua,ifp1_ua,ifp2_ua")

    wide = spread(vcm, gm, 0.2, vdd - 0.2)
    narrow = spread(vcm, gm, vdd / 2 - 1.0, vdd / 2 + 1.0)
    if wide[1] <= 0:
        raise RuntimeError(f"{corner}: gm not positive over the range, stage not biased")
    try:
        plone, nlone, both, low, high = regions(vcm, table[:, 2], table[:, 3], vdd)
    except RuntimeError as error:
        raise RuntimeError(f"{corner}: {error}") from None
    middle = np.median(gm[both])
    edges = (vcm[plone].max(), vcm[both].min(), vcm[both].max(), vcm[nlone].min())

    def percent(value):
        return 100.0 * value / middle

    row = {"corner": corner, "gm_max_ms": wide[0] * 1e3, "gm_min_ms": wide[1] * 1e3,
           "var_pct": wide[2], "gm_max_thd_ms": narrow[0] * 1e3,
           "gm_min_thd_ms": narrow[1] * 1e3, "var_thd_pct": narrow[2],
           "middle_ms": middle * 1e3,
           "plateau_p_pct": percent(np.median(gm[plone])),
           "plateau_n_pct": percent(np.median(gm[nlone]))}

    # a hand-over too narrow to leave a point between plateau and middle reads as no bump
    for label, window in (("low", low), ("high", high)):
        values = gm[window] if window.any() else np.array([middle])
        row[f"bump_{label}_pct"] = percent(values.max())
        row[f"dip_{label}_pct"] = percent(values.min())
    for label, level in (("low", 0.2), ("mid", vdd / 2), ("high", vdd - 0.2)):
        index = int(np.argmin(np.abs(vcm - level)))
        row[f"gm_{label}_ms"] = gm[index] * 1e3
        row[f"ntail_{label}_ua"] = table[index, 2]
        row[f"ptail_{label}_ua"] = table[index, 3]
    row["rail_low_pct"] = percent(row["gm_low_ms"] / 1e3)
    row["rail_high_pct"] = percent(row["gm_high_ms"] / 1e3)
    row["aims_met"] = "yes" if wide[2] <= AIM_WIDE and narrow[2] <= AIM_THD else "no"
    return row, edges


def split_ft(folder, position, edges, vdd):
    points = []
    index = 0
    while os.path.exists(os.path.join(folder, f"ugf_{position}_{index}.txt")):
        points.append(measure_point(os.path.join(folder, f"ugf_{position}_{index}.txt"))[:2])
        index += 1
    if len(points) < 3:
        raise MeasureError(f"{folder}: fewer than three ugf points for position {position}")
    vcm, ft = np.array(points).T
    plone, first, last, nlone = edges
    inner = np.abs(vcm - vdd / 2) <= 1.0 + 1e-6
    middle = np.median(ft[(vcm >= first - 1e-6) & (vcm <= last + 1e-6)])
    low = ft[(vcm > plone) & (vcm < first)]
    high = ft[(vcm > last) & (vcm < nlone)]
    return {
        "middle_mhz": middle / 1e6,
        "plateau_p_pct": 100 * np.median(ft[vcm <= plone + 1e-6]) / middle,
        "plateau_n_pct": 100 * np.median(ft[vcm >= nlone - 1e-6]) / middle,
        "bump_low_pct": 100 * (low.max() if len(low) else middle) / middle,
        "bump_high_pct": 100 * (high.max() if len(high) else middle) / middle,
        "rail_low_pct": 100 * ft[0] / middle,
        "rail_high_pct": 100 * ft[-1] / middle,
        "min_mhz": ft.min() / 1e6,
        "var_pct": 100 * (ft.max() - ft.min()) / ft.min(),
        "var_thd_pct": 100 * (ft[inner].max() - ft[inner].min()) / ft[inner].min(),
    }


def causes(row):
    """Each cause's share of the ft variation, in % of the middle."""
    levels = (row["plateau_p_pct"], row["plateau_n_pct"], 100.0)
    peak = max(row["bump_low_pct"], row["bump_high_pct"])
    rail = min(row["rail_low_pct"], row["rail_high_pct"])
    return {
        "plateaus": max(levels) - min(levels),
        "bump": max(0.0, peak - max(levels)),
        "droop": max(0.0, min(levels) - rail),
    }


def print_ft(ugf, edges):
    print()
    print(f"{'corner':<13} pos {'middle':>7} {'p alone':>8} {'n alone':>8} {'low max':>8}"
          f" {'high max':>9} {'0.2 V':>6} {'vdd-0.2':>8} {'min':>6} {'var %':>6} {'var thd %':>9}")
    rows = []
    for corner in CORNERS:
        folder = os.path.join(ugf, corner)
        if not os.path.isdir(folder):
            print(f"{corner:<13} no ugf run in {folder}")
            continue
        for position in ("a", "b"):
            try:
                row = split_ft(folder, position, edges[corner], CORNERS[corner][3])
            except MeasureError as error:
                sys.exit(f"gm_sweep: {error}")
            rows.append((corner, position, row))
            print(f"{corner:<13} {position:>3} {row['middle_mhz']:7.1f} {row['plateau_p_pct']:8.1f}"
                  f" {row['plateau_n_pct']:8.1f} {row['bump_low_pct']:8.1f} {row['bump_high_pct']:9.1f}"
                  f" {row['rail_low_pct']:6.1f} {row['rail_high_pct']:8.1f} {row['min_mhz']:6.1f}"
                  f" {row['var_pct']:6.1f} {row['var_thd_pct']:9.1f}")
    print("ft in MHz, the rest in % of the middle, regions taken from the gm sweep of the same corner")
    print()
    print(f"{'corner':<13} pos {'plateaus':>9} {'bump':>6} {'droop':>6} {'var %':>6} {'var thd %':>9}")
    for corner, position, row in rows:
        share = causes(row)
        print(f"{corner:<13} {position:>3} {share['plateaus']:9.1f} {share['bump']:6.1f} {share['droop']:6.1f}"
              f" {row['var_pct']:6.1f} {row['var_thd_pct']:9.1f}")
    print(f"causes of the ft variation in % of the middle (aims {AIM_PLATEAUS:g}, {AIM_BUMP:g} and {AIM_DROOP:g}%):"
          " spread of the two lone-pair plateaus and the middle, hand-over peak above the highest of them,"
          " rail end below the lowest of them")


def main():
    parser = argparse.ArgumentParser(prog="tools/gm_sweep.py")
    parser.add_argument("outdir", nargs="?", default=os.path.join(ROOT, "build", "gm"))
    parser.add_argument("--ugf", help="folder that holds a ugf bench run per corner")
    args = parser.parse_args()
    outdir = os.path.abspath(args.outdir)
    os.makedirs(outdir, exist_ok=True)
    # IGF_JOBS caps the parallel corners where other runs share the machine
    workers = int(os.environ.get("IGF_JOBS", "0")) or 3
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner: pool.submit(simulate, corner, outdir) for corner in CORNERS}
        try:
            results = {corner: job.result() for corner, job in jobs.items()}
        except (RuntimeError, subprocess.TimeoutExpired, ValueError) as error:
            sys.exit(f"gm_sweep: {error}")

    rows = []
    edges = {}
    for corner, data in results.items():
        try:
            row, edges[corner] = summarise(corner, data, outdir)
            rows.append(row)
        except RuntimeError as error:
            sys.exit(f"gm_sweep: {error}")

    keys = list(rows[0])
    with open(os.path.join(outdir, "summary.csv"), "w") as handle:
        handle.write(",".join(keys) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[key]:.4g}" if isinstance(row[key], float) else row[key]
                                  for key in keys) + "\n")

    print(f"{'corner':<13} {'gm min':>7} {'gm max':>7} {'var %':>6} {'var thd %':>9}"
          f" {'ntail lo/mid/hi uA':>20} {'ptail lo/mid/hi uA':>20} aims")
    for row in rows:
        ntail = "/".join(f"{row[f'ntail_{k}_ua']:.0f}" for k in ("low", "mid", "high"))
        ptail = "/".join(f"{row[f'ptail_{k}_ua']:.0f}" for k in ("low", "mid", "high"))
        print(f"{row['corner']:<13} {row['gm_min_ms']:7.4f} {row['gm_max_ms']:7.4f}"
              f" {row['var_pct']:6.1f} {row['var_thd_pct']:9.1f} {ntail:>20} {ptail:>20}"
              f" {row['aims_met']}")
    print(f"gm in mS, var over 0.2 V to vdd-0.2 V (aim {AIM_WIDE:g}%),"
          f" var thd over vdd/2 +-1 V (aim {AIM_THD:g}%)")
    print()

    print(f"{'corner':<13} {'middle':>7} {'p alone':>8} {'n alone':>8} {'low max/min':>12}"
          f" {'high max/min':>13} {'0.2 V':>6} {'vdd-0.2':>8}")
    for row in rows:
        low = f"{row['bump_low_pct']:.1f}/{row['dip_low_pct']:.1f}"
        high = f"{row['bump_high_pct']:.1f}/{row['dip_high_pct']:.1f}"
        print(f"{row['corner']:<13} {row['middle_ms']:7.4f} {row['plateau_p_pct']:8.1f}"
              f" {row['plateau_n_pct']:8.1f} {low:>12} {high:>13} {row['rail_low_pct']:6.1f}"
              f" {row['rail_high_pct']:8.1f}")
    print("middle in mS, the rest in % of the middle: lone-pair plateaus, largest and least gm"
          " in each hand-over, gm at the rail ends")
    if args.ugf:
        print_ft(os.path.abspath(args.ugf), edges)


if __name__ == "__main__":
    main()
