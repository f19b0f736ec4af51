#!/usr/bin/env python3
"""Resistance of igf_rc_a from in to inp at DC (R1A and R2A with their switched branches)
over the signal level, in both bandwidth settings, at the slow corners that bound the
switches' gate drive and at the locked corners.

usage: python3 tools/section_r.py [OUTDIR]   (default build/section_r)
"""
import os
import re
import sys

import numpy as np

from kit import CORNERS, corner_rules, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "study", "section_r.sp")

# the locked slow corner and the same transistors at the highest supply
CASES = {
    "ss_3v0_m40c": ("ss_3v0_m40c", 3.0),
    "ss_3v6_m40c": ("ss_3v0_m40c", 3.6),
    "tt_3v3_27c": ("tt_3v3_27c", 3.3),
    "ff_3v6_125c": ("ff_3v6_125c", 3.6),
}


def corner_deck(text, corner, vdd, setting):
    rules = corner_rules(corner) + [(r"^\.param vdd=\S+ bw=\S+", f".param vdd={vdd} bw={setting}")]
    for pattern, line in rules:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{DECK}: expected one line matching {pattern!r}")
    return text.replace(".include cells/", f".include {ROOT}/cells/")


def simulate(name, corner, vdd, setting, outdir):
    folder = os.path.join(outdir, f"{name}_bw{setting}")
    with open(DECK) as handle:
        text = corner_deck(handle.read(), corner, vdd, setting)
    result = run_deck(folder, "section_r.sp", text, timeout=None)
    table = os.path.join(folder, "section_r.txt")
    if result.returncode != 0 or not os.path.exists(table):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        sys.exit(f"section_r: ngspice failed at {name}, bw={setting}")
    rows = np.loadtxt(table, skiprows=1, ndmin=2)
    if rows.shape[1] != 2 or not np.all(np.isfinite(rows)) or len(rows) < 10:
        sys.exit(f"section_r: {table} is garbled")
    return rows[:, 0], rows[:, 1]


def main():
    outdir = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "section_r"))
    print(f"{'case':<13} {'bw':>2} {'at vdd/2':>9} {'least':>8} {'largest':>8} {'spread':>7}")
    for name, (corner, vdd) in CASES.items():
        for setting in (0, 1):
            level, section = simulate(name, corner, vdd, setting, outdir)
            middle = float(np.interp(vdd / 2, level, section))
            low, high = float(section.min()), float(section.max())
            print(f"{name:<13} {setting:>2} {middle:>9.1f} {low:>8.1f} {high:>8.1f} {(high - low) / middle * 100:>6.2f}%")
    print("resistance of igf_rc_a from in to inp in ohm, over 0.2 V to vdd-0.2 V; spread is (largest-least)/value at vdd/2")


if __name__ == "__main__":
    main()
