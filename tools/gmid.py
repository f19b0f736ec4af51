#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from ngspice DC sweeps.

usage: python3 tools/gmid.py OUTDIR
"""
import os
import subprocess
import sys
import tempfile

import numpy as np

from kit import prepare

CORNERS = {
    "tt_3v3_27c": ("mos_tt", 27),
    "ss_3v0_m40c": ("mos_ss", -40),
    "ff_3v6_125c": ("mos_ff", 125),
}
LENGTHS = [0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
WIDTH = 10.0
FINGERS = 2
VDS = 1.0
FIELDS = ["ids", "gm", "gds", "cgg"]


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


def run(corner, outdir):
    section, temp = CORNERS[corner]
    text, saves = deck(section, temp)
    with tempfile.TemporaryDirectory() as work:
        environment = prepare(work)
        with open(os.path.join(work, "sweep.sp"), "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=environment,
                                capture_output=True, text=True, timeout=600)
        path = os.path.join(work, "sweep.dat")
        if result.returncode != 0 or not os.path.exists(path):
            sys.exit(f"gmid: ngspice failed at {corner}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(saves) + 1:
        sys.exit(f"gmid: unexpected sweep data at {corner}: shape {data.shape}")

    vgs = data[:, 0]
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
            name = os.path.join(outdir, f"{kind}_l{length:g}u_{corner}.csv")
            np.savetxt(name, table, delimiter=",", fmt="%.6e", comments="",
                       header="vgs,id_per_w,gm_id,gds_id,cgg_per_w")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    outdir = sys.argv[1]
    os.makedirs(outdir, exist_ok=True)
    for corner in CORNERS:
        run(corner, outdir)
    print(f"gmid: {len(CORNERS) * len(LENGTHS) * 2} tables in {outdir}")


if __name__ == "__main__":
    main()
