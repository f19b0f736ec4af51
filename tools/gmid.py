#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from ngspice DC sweeps.

usage: python3 tools/gmid.py OUTDIR
"""
import os
import sys
import tempfile

import numpy as np

from kit import CORNERS as KIT_CORNERS, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIAS = os.path.join(ROOT, "cells", "igf_bias.spice")
CORNERS = {name: (mos, temp) for name, (mos, _, temp, _) in KIT_CORNERS.items()}
LENGTHS = [0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
WIDTH = 10.0
FINGERS = 2
VDS = 1.0
FIELDS = ["ids", "gm", "gds", "cgg"]

# gate area of one pair device for the ratio table, from the offset budget
AREA = {"nmos": 40.0, "pmos": 13.0}


def deck(section, temp):
    lines = [
        "gm/ID sweep",
        f".lib cornerMOShv.lib {section}",
        f".temp {temp}",
        "vgs g 0 0",
        "egp gp 0 g 0 -1",
        f"vdn dn 0 {VDS}",
        f"vdp dp 0 {-VDS}",
    ]
    saves = []
    for index, length in enumerate(LENGTHS):
        for kind, drain, gate in (("nmos", "dn", "g"), ("pmos", "dp", "gp")):
            name = f"x{kind[0]}{index}"
            lines.append(f"{name} {drain} {gate} 0 0 sg13_hv_{kind} "
                         f"w={WIDTH}u l={length}u ng={FINGERS}")
            saves += [f"@n.{name}.nsg13_hv_{kind}[{field}]" for field in FIELDS]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        "dc vgs 0 3.0 0.01",
        "wrdata sweep.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def reference(corner):
    mos, passive, temp, vdd = KIT_CORNERS[corner]
    text = "\n".join([
        "igf_bias unit current",
        f".lib cornerMOShv.lib {mos}",
        f".lib cornerRES.lib res_{passive}",
        f".lib cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".include {BIAS}",
        ".option rshunt=1e12",
        f"vdd vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias igf_bias",
        ".control",
        "set num_threads=1",
        "op",
        "echo \"i0 = $&@n.xbias.xn1.nsg13_hv_nmos[ids]\"",
        ".endc",
        ".end",
    ]) + "\n"
    with tempfile.TemporaryDirectory() as work:
        result = run_deck(work, "bias.sp", text)
    found = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("i0 = ")]
    if result.returncode != 0 or len(found) != 1:
        sys.exit(f"gmid: no reference current at {corner}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    current = float(found[0])
    if not 5e-6 < current < 200e-6:
        sys.exit(f"gmid: reference current {current:.3g} A at {corner} is off, start-up failed")
    return current


def run(corner, outdir):
    section, temp = CORNERS[corner]
    text, saves = deck(section, temp)
    with tempfile.TemporaryDirectory() as work:
        result = run_deck(work, "sweep.sp", text)
        path = os.path.join(work, "sweep.dat")
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit(f"gmid: ngspice failed at {corner}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(saves) + 1:
        sys.exit(f"gmid: unexpected sweep data at {corner}: shape {data.shape}")

    vgs = data[:, 0]
    tables = {}
    column = 1
    for index, length in enumerate(LENGTHS):
        for kind in ("nmos", "pmos"):
            ids, gm, gds, cgg = (np.abs(data[:, column + k]) for k in range(4))
            column += 4
            keep = ids > 1e-12
            table = np.column_stack([
                vgs[keep], ids[keep] / WIDTH, gm[keep] / ids[keep],
                gds[keep] / ids[keep], cgg[keep] / WIDTH])
            if not np.all(np.isfinite(table)) or len(table) < 100:
                sys.exit(f"gmid: bad table for {kind} l={length}u at {corner}")
            tables[kind, length] = table
            name = os.path.join(outdir, f"{kind}_l{length:g}u_{corner}.csv")
            np.savetxt(name, table, delimiter=",", fmt="%.6e", comments="",
                       header="vgs,id_per_w,gm_id,gds_id,cgg_per_w")
    return tables


def pair_gm(table, current, width):
    # interpolate gm/ID on log current density, which is smooth from weak to strong inversion
    density = np.log(table[:, 1])
    if not density[0] < np.log(current / width) < density[-1]:
        raise ValueError("current density outside the table")
    return current * np.interp(np.log(current / width), density, table[:, 2])


def pair_pole(table, current, width):
    # gm/(2*pi*Cgg) of one device, the pole that its own gate puts in the signal path
    density = np.log(table[:, 1])
    cgg = width * np.interp(np.log(current / width), density, table[:, 4])
    return pair_gm(table, current, width) / (2 * np.pi * cgg)


def ratios(tables, unit):
    # a pair device carries I0 in the middle and about 4*I0 alone
    rows = {}
    for (kind, length), table in tables.items():
        width = AREA[kind] / length
        try:
            rows[kind, length] = (pair_gm(table, 4 * unit, width) / (2 * pair_gm(table, unit, width)),
                                  pair_gm(table, unit, width), pair_pole(table, unit, width))
        except ValueError:
            rows[kind, length] = (np.nan, np.nan, np.nan)
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    outdir = sys.argv[1]
    os.makedirs(outdir, exist_ok=True)
    results = {}
    for corner in CORNERS:
        unit = reference(corner)
        results[corner] = (unit, ratios(run(corner, outdir), unit))
    print(f"gmid: {len(CORNERS) * len(LENGTHS) * 2} tables in {outdir}")
    print()

    print("I0 of igf_bias: " + ", ".join(f"{corner} {unit * 1e6:.1f} uA" for corner, (unit, _) in results.items()))
    print(f"{'device':<16} " + " ".join(f"{corner:>12}" for corner in CORNERS) + f" {'spread %':>9}"
          f" {'gm at I0, uS':>16} {'pole at I0, MHz':>16}")
    for kind in ("nmos", "pmos"):
        for length in LENGTHS:
            values = [results[corner][1][kind, length] for corner in CORNERS]
            ratio = np.array([value[0] for value in values])
            spread = 100.0 * (ratio.max() / ratio.min() - 1)
            label = f"{kind} {AREA[kind] / length:.3g}/{length:g}"
            print(f"{label:<16} " + " ".join(f"{value:12.3f}" for value in ratio) + f" {spread:9.1f}"
                  f" {'/'.join(f'{value[1] * 1e6:.0f}' for value in values):>16}"
                  f" {'/'.join(f'{value[2] / 1e6:.0f}' for value in values):>16}")
    print("gm(4*I0)/(2*gm(I0)) of one pair device of fixed gate area (W/L in um) at the corner's own I0")


if __name__ == "__main__":
    main()
