import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from kit import CORNERS, KIT, prepare  # noqa: E402

OUTPUT = os.path.join(ROOT, "benches", "nodesets.inc")
OWN = {"xf", "xbias", "xrca", "xrcb", "xopa", "xopb", "xin", "xsum", "xout", "xrep"}
DRIVEN = {"vdd", "src", "in", "mid"}
CENTRE = 3.3

DECK = """* operating point for nodesets at {corner}
.lib {kit}/models/cornerMOShv.lib {mos}
.lib {kit}/models/cornerRES.lib res_{passive}
.lib {kit}/models/cornerCAP.lib cap_{passive}
.temp {temp}
.param vdd={vdd}
.include {root}/cells/igf_bias.spice
.include {root}/cells/igf_opamp.spice
.include {root}/cells/igf_lpf.spice

vdd vdd 0 {{vdd}}
vin src 0 {{vdd/2}}
rsrc src in 50
xf vdd 0 in out igf_lpf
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


def operating_point(corner, folder):
    mos, passive, temp, vdd = CORNERS[corner]
    table = os.path.join(folder, f"{corner}.txt")
    start = ""
    if os.path.exists(OUTPUT):
        with open(OUTPUT) as handle:
            start = handle.read()
    deck = os.path.join(folder, f"{corner}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(corner=corner, kit=KIT, mos=mos, passive=passive, temp=temp, vdd=vdd,
                                 root=ROOT, start=start, table=table))
    if os.path.exists(table):
        os.remove(table)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=prepare(folder), capture_output=True,
                            text=True, timeout=900)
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
    points = [operating_point(corner, folder) for corner in CORNERS]
    names = sorted(set.intersection(*(set(voltages) for _, voltages in points)))

    # least-squares line in vdd through the corners, so one deck starts near each corner's solution
    supplies = [vdd for vdd, _ in points]
    mean_vdd = sum(supplies) / len(supplies)
    spread = sum((vdd - mean_vdd) ** 2 for vdd in supplies)
    lines = []
    worst = 0.0
    for name in names:
        values = [voltages[name] for _, voltages in points]
        mean = sum(values) / len(values)
        slope = sum((vdd - mean_vdd) * (value - mean) for vdd, value in zip(supplies, values)) / spread
        centre = mean + slope * (CENTRE - mean_vdd)
        worst = max(worst, max(abs(centre + slope * (vdd - CENTRE) - value) for vdd, value in zip(supplies, values)))
        lines.append(f".nodeset v({name})={{{centre:.4f}{slope:+.4f}*(vdd-{CENTRE:g})}}")

    with open(OUTPUT, "w") as handle:
        handle.write("* nodesets of the whole filter as xf with its input at vdd/2, written by benches/nodesets.py\n")
        handle.write("* from the nominal operating points at " + ", ".join(CORNERS) + "\n")
        handle.write("\n".join(lines) + "\n")
    print(f"{OUTPUT}: {len(lines)} nodesets, worst distance from a corner's operating point {worst * 1000:.0f} mV")


if __name__ == "__main__":
    main()
