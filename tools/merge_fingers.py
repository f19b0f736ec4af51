#!/usr/bin/env python3
"""Merge the fingers of Magic's extracted netlist into multiplied devices, one
for each device of the schematic.

Magic writes one MOS instance per finger (672 for igf_opamp), which makes a
common-mode point of the ugf bench about 25 times slower than on the
schematic. Fingers that share gate, bulk, model, w and l and whose drain and
source join the same two nets are parallel; the schematic's devices on the
same nets, with the same model and l, number k (counting m), and the n
fingers become k instances of the kit's model, each with m = n/k, the
finger's own w and l, and the mean of the fingers' diffusion:

    m  = n / k
    as = sum(as_i) / n     ad = sum(ad_i) / n
    ps = sum(ps_i) / n     pd = sum(pd_i) / n

with each finger turned before summing, so that its drain is the same net.
The model multiplies every current, charge and junction area by m, and the
junction capacitances are linear in area and perimeter, so the merged devices
have the fingers' currents and capacitances. The kit draws mismatch once per
instance, with a length and width term of 3 nm that does not shrink with
area; k instances draw it as often as the schematic does, where one instance
for all n fingers draws it once (Design failures, section "Mismatch of the
merged fingers"). Parallel fingers with no device in the schematic
(shorted dummies) become one instance. ng = n with the summed areas is not
the same device: PSP counts the gate-edge perimeter of a multi-finger device
differently from n single fingers (1.8% more drain capacitance on three
fingers). Wiring capacitors, resistors, MIM capacitors and floating-net
resistors are copied unchanged. Usage:

    merge_fingers.py IN.spice OUT.spice SCHEMATIC.spice CELL

SCHEMATIC.spice holds CELL, and the subcircuits it instantiates are read from
the files that it includes; an inner net n of instance x is named x_n, as
signoff's extraction names it.
"""
import os
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("as", "ad", "ps", "pd")


def si(text):
    """A SPICE number with a unit suffix, as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def read_subckts(path, cells=None):
    """Subcircuits of a SPICE file and of the files that it includes, as name: (ports, elements)."""
    cells = {} if cells is None else cells
    name = None
    with open(path) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".include":
                read_subckts(os.path.join(os.path.dirname(path), words[1].strip("'\"")), cells)
            elif key == ".subckt":
                name = words[1]
                cells[name] = (words[2:], [])
            elif key == ".ends":
                name = None
            elif name:
                cells[name][1].append(words)
    return cells


def schematic_counts(path, cell):
    """Instances of each MOS on the flattened schematic, keyed as the extraction's fingers."""
    cells = read_subckts(path)
    counts = {}

    def flatten(name, nets, prefix):
        ports, elements = cells[name]
        local = dict(zip(ports, nets))

        def net(n):
            return local.get(n, f"{prefix}{n}")
        for words in elements:
            if not words[0].lower().startswith("x"):
                continue
            pins = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model = pins[-1]
            if model in MOS:
                d, g, s_, b = (net(n) for n in pins[:4])
                d, s_ = min(d, s_), max(d, s_)
                key = (model, d, g, s_, b, si(params["l"]))
                counts[key] = counts.get(key, 0) + int(params.get("m", "1"))
            elif model in cells:
                flatten(model, [net(n) for n in pins[:-1]], f"{prefix}{words[0]}_")
    flatten(cell, cells[cell][0], "")
    return counts


def merge(lines, counts=None):
    head, devices, rest = [], {}, []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS:
            name, d, g, s, b, model = words[:6]
            params = dict(w.split("=", 1) for w in words[6:])
            if set(params) - {"w", "l", "as", "ad", "ps", "pd", "pre_layout", "ng", "m"}:
                raise ValueError(f"unexpected parameter in: {line.strip()}")
            if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
                raise ValueError(f"not one finger: {line.strip()}")
            if s < d:  # turn the finger so that the drain is the lesser net name
                d, s = s, d
                params["as"], params["ad"] = params["ad"], params["as"]
                params["ps"], params["pd"] = params["pd"], params["ps"]
            key = (model, d, g, s, b, params["w"], params["l"], params.get("pre_layout", "0"))
            devices.setdefault(key, []).append((name, params))
        elif devices:
            rest.append(line)
        else:
            head.append(line)
    out, instances, used = list(head), 0, set()
    for (model, d, g, s, b, w, l, pre), fingers in devices.items():
        n = len(fingers)
        used.add((model, d, g, s, b, si(l)))
        k = (counts or {}).get((model, d, g, s, b, si(l)), 1)
        if n % k:
            raise ValueError(f"{n} fingers of {fingers[0][0]} ({model} {d} {g} {s} {b}) do not split into "
                             f"the schematic's {k} devices")
        mean = {key: sum(si(p[key]) for _, p in fingers) / n for key in SUMMED}
        for index in range(k):
            name = fingers[0][0] if k == 1 else f"{fingers[0][0]}_{index}"
            out.append(
                f"{name} {d} {g} {s} {b} {model} w={w} l={l} m={n // k} "
                + " ".join(f"{key}={mean[key]:.6g}" for key in SUMMED)
                + f" pre_layout={pre}\n")
        instances += k
    missing = set(counts or {}) - used
    if missing:
        raise ValueError(f"schematic devices with no fingers in the extraction: {sorted(missing)}")
    return out + rest, sum(len(f) for f in devices.values()), instances


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        lines = f.readlines()
    if any(l.startswith("+") for l in lines):
        sys.exit("merge_fingers: continuation lines are not read; none expected from Magic")
    out, fingers, merged = merge(lines, schematic_counts(argv[3], argv[4]))
    with open(argv[2], "w") as f:
        f.write(f"* generated by tools/merge_fingers.py from {argv[1]}: "
                f"{fingers} MOS fingers merged into {merged} multiplied devices, as many as {argv[4]} has in {argv[3]}\n")
        f.writelines(out)
    print(f"merge_fingers: {fingers} fingers -> {merged} devices")


if __name__ == "__main__":
    main(sys.argv)
