import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from kit import CORNERS, KIT, prepare  # noqa: E402

OUTPUT = os.path.join(ROOT, "benches", "nodesets.inc")
OWN = {"xf", "xbias", "xbw", "xrca", "xrcb", "xopa", "xopb", "xin", "xsum", "xout", "xrep"}
DRIVEN = {"vdd", "src", "in", "mid", "pin", "bw"}
SETTINGS = (0, 1)
CENTRE = 3.3

DECK = """* operating point for nodesets at {corner}
.lib {kit}/models/cornerMOShv.lib {mos}
.lib {kit}/models/cornerRES.lib res_{passive}
.lib {kit}/models/cornerCAP.lib cap_{passive}
.temp {temp}
.param vdd={vdd} bw={setting}
.include {root}/cells/igf_bias.spice
.include {root}/cells/igf_opamp.spice
.include {root}/cells/igf_bw.spice
.include {root}/cells/igf_rc_a.spice
.include {root}/cells/igf_rc_b.spice
.include {root}/cells/igf_lpf.spice

vdd vdd 0 {{vdd}}
vin src 0 {{vdd/2}}
rsrc src in 50
vbw pin 0 {{bw*vdd}}
rbw pin bw 1k
xf vdd 0 in out bw igf_lpf
vmid mid 0 {{vdd/2}}
rload out mid 10k
cload out 0 5p
{start}
.option method=gear reltol=1e-4 itl1=1000 itl2=500 rshunt=1e12
.control
set num_threads=1
set width=400
optran 1 1 1 0 10u 0
op
print all > {table}
.endc
.end
"""


def own_node(name):
    # kit devices have inner nodes (xr1.dt, xc1.1) that follow the layout, not the circuit
    parts = name.split(".")
    return name not in DRIVEN and all(part in OWN for part in parts[:-1])


def operating_point(corner, setting, folder):
    mos, passive, temp, vdd = CORNERS[corner]
    table = os.path.join(folder, f"{corner}_bw{setting}.txt")
    start = ""
    if os.path.exists(OUTPUT):
        with open(OUTPUT) as handle:
            start = handle.read()
    deck = os.path.join(folder, f"{corner}_bw{setting}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(corner=corner, kit=KIT, mos=mos, passive=passive, temp=temp, vdd=vdd,
                                 setting=setting, root=ROOT, start=start, table=table))
    if os.path.exists(table):
        os.remove(table)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=prepare(folder), capture_output=True,
                            text=True)
    if result.returncode != 0 or not os.path.exists(table):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        sys.exit(f"nodesets: no operating point by Newton at {corner}, see {deck}")
    voltages = {}
    with open(table) as handle:
        for line in handle:
            match = re.match(r"([^\s=#]+) = (\S+)$", line.strip())
            if match and own_node(match.group(1)):
                voltages[match.group(1)] = float(match.group(2))
    if len(voltages) < 50:
        sys.exit(f"nodesets: only {len(voltages)} nodes read from {table}")
    return vdd, voltages


def main():
    folder = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "nodesets"))
    os.makedirs(folder, exist_ok=True)
    points = [(setting, *operating_point(corner, setting, folder)) for corner in CORNERS for setting in SETTINGS]
    names = sorted(set.intersection(*(set(voltages) for _, _, voltages in points)))

    # a quadratic in vdd for each setting passes through every locked corner's operating point, since
    # each corner has a supply of its own, so the decks start at the solution there in either setting
    lines = []
    for name in names:
        terms = []
        for setting in SETTINGS:
            supplies = [vdd - CENTRE for chosen, vdd, _ in points if chosen == setting]
            values = [voltages[name] for chosen, _, voltages in points if chosen == setting]
            terms.append(np.polyfit(supplies, values, 2)[::-1])
        low, high = terms
        step = high - low
        lines.append(f".nodeset v({name})={{{low[0]:.4f}{low[1]:+.4f}*(vdd-{CENTRE:g}){low[2]:+.4f}*(vdd-{CENTRE:g})*(vdd-{CENTRE:g})"
                     f"+bw*({step[0]:.4f}{step[1]:+.4f}*(vdd-{CENTRE:g}){step[2]:+.4f}*(vdd-{CENTRE:g})*(vdd-{CENTRE:g}))}}")

    with open(OUTPUT, "w") as handle:
        handle.write("* nodesets of the whole filter as xf with its input at vdd/2, written by benches/nodesets.py\n")
        handle.write("* from the nominal operating points at " + ", ".join(CORNERS) + " in both bandwidth settings\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{OUTPUT}: {len(lines)} nodesets")


if __name__ == "__main__":
    main()
